* dff_known.sp    stand-in flip-flop: m1 dips 10 % in the first window, m4 5 % in the second
.subckt uvr_dff_x1 CLK D Q VDD VSS
Vm1 m1 VSS pwl(0 0 5n 0 5.1n {vdd} 6.9n {vdd} 7n {0.9*vdd} 7.1n {vdd} 9n {vdd} 9.1n 0)
Vm3 m3 VSS pwl(0 0 5n 0 5.1n {vdd} 9n {vdd} 9.1n 0)
Vm2 m2 VSS pwl(0 {vdd} 5n {vdd} 5.1n 0 9n 0 9.1n {vdd})
Vm4 m4 VSS pwl(0 {vdd} 5n {vdd} 5.1n 0 9n 0 9.1n {vdd} 10.9n {vdd} 11n {0.95*vdd} 11.1n {vdd})
Vq Q VSS pwl(0 0 6.1n 0 6.2n {vdd} 10.1n {vdd} 10.2n 0)
.ends
