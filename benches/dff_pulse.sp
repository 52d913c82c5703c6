* dff_pulse.sp    clock-to-Q of uvr_dff_x1 after a clock pulse of the Liberty's least width
* ----------------------------------------------------------------------------
* A high and a low pulse of CLK, each of the least width that the Liberty of the corner gives
* at the first point of its pulse table (clock transition 0.0186 ns, a ramp of 31 ps), each
* beside the same pulse 2 ns wide, on four copies of the cell, with the timing of the
* characteriser's own trials: preparing edges of 31 ps 0.5 ns apart, a first clock pulse that
* sets Q low, D rising 1.593 ns in, the high pulse 1.5 ns after D's edge and the low one
* 0.5 ns after it, and Q read 1 ns after the pulse. Clock-to-Q runs from the 50 % point of the
* rising clock edge that captures (the high pulse's first, the low pulse's last) to Q's last
* 50 % crossing, Q carrying 1 fF. Each figure is the least pulse's clock-to-Q over the wide
* pulse's, less one, in percent.

* least high and low pulse in ns at the first point of the Liberty's pulse table, chosen by
* the corner's supply; a supply of no locked corner takes pulses of 1 ps, and the bench fails
.param thigh = {abs(vdd-1.20) < 1e-3 ? 0.164191n : (abs(vdd-1.08) < 1e-3 ? 0.270465n : (abs(vdd-1.32) < 1e-3 ? 0.10785n : 1p))}
.param tlow  = {abs(vdd-1.20) < 1e-3 ? 0.527948n : (abs(vdd-1.08) < 1e-3 ? 0.82298n : (abs(vdd-1.32) < 1e-3 ? 0.368244n : 1p))}
.param twide = 2n

XH  clkh  d qh  vdd 0 uvr_dff_x1
XHW clkhw d qhw vdd 0 uvr_dff_x1
XL  clkl  d ql  vdd 0 uvr_dff_x1
XLW clklw d qlw vdd 0 uvr_dff_x1
Vdd vdd 0 dc {vdd}
Vd    d     0 pwl(0 0 1.5775n 0 1.6085n {vdd})
Vclkh  clkh  0 pwl(0 0 0.5155n 0 0.5465n {vdd} 1.0465n {vdd} 1.0775n 0 3.1085n 0 3.1395n {vdd} {3.1085n+thigh} {vdd} {3.1395n+thigh} 0)
Vclkhw clkhw 0 pwl(0 0 0.5155n 0 0.5465n {vdd} 1.0465n {vdd} 1.0775n 0 3.1085n 0 3.1395n {vdd} {3.1085n+twide} {vdd} {3.1395n+twide} 0)
Vclkl  clkl  0 pwl(0 0 0.5155n 0 0.5465n {vdd} 2.1085n {vdd} 2.1395n 0 {2.1085n+tlow} 0 {2.1395n+tlow} {vdd})
Vclklw clklw 0 pwl(0 0 0.5155n 0 0.5465n {vdd} 2.1085n {vdd} 2.1395n 0 {2.1085n+twide} 0 {2.1395n+twide} {vdd})
Cqh  qh  0 1f
Cqhw qhw 0 1f
Cql  ql  0 1f
Cqlw qlw 0 1f

.control
tran 1p 6.2n

* clock-to-Q of each copy: from its last rising clock edge to Q's last crossing after 2 ns,
* past the first clock pulse, and Q at 6.1 ns, after the last reading of the trials' timing
let half = vecmax(v(vdd)) / 2
meas tran clock_h  when v(clkh)=half  rise=last
meas tran clock_hw when v(clkhw)=half rise=last
meas tran clock_l  when v(clkl)=half  rise=last
meas tran clock_lw when v(clklw)=half rise=last
meas tran q_h  when v(qh)=half  td=2n cross=last
meas tran q_hw when v(qhw)=half td=2n cross=last
meas tran q_l  when v(ql)=half  td=2n cross=last
meas tran q_lw when v(qlw)=half td=2n cross=last
meas tran read_h  find v(qh)  at=6.1n
meas tran read_hw find v(qhw) at=6.1n
meas tran read_l  find v(ql)  at=6.1n
meas tran read_lw find v(qlw) at=6.1n

* push-out in percent; a copy whose Q is not high at its reading did not capture, and its
* figure is 1000
let high_pushout_pct = 100 * ((q_h - clock_h) / (q_hw - clock_hw) - 1)
let low_pushout_pct = 100 * ((q_l - clock_l) / (q_lw - clock_lw) - 1)
if read_h < half or read_hw < half
  let high_pushout_pct = 1000
end
if read_l < half or read_lw < half
  let low_pushout_pct = 1000
end
echo "high_pushout_pct = $&high_pushout_pct"
echo "low_pushout_pct = $&low_pushout_pct"
.endc
.end
