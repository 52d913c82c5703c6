* ----------------------------------------------------------------------------
* uvr_dff_x1.cdl    hardened D flip-flop, master and slave DICE latches
* ----------------------------------------------------------------------------
.SUBCKT uvr_dff_x1 CLK D Q VDD VSS
*.PININFO CLK:I D:I Q:O VDD:B VSS:B
* clock phases
MNC0 ckb CLK VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n
MPC0 ckb CLK VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n
MNC1 ck ckb VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n
MPC1 ck ckb VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n
* data complement and true
MND0 db D VSS VSS sg13_lv_nmos m=1 w=4.44u l=130.00n
MPD0 db D VDD VDD sg13_lv_pmos m=1 w=6.72u l=130.00n
MND1 dt db VSS VSS sg13_lv_nmos m=1 w=4.44u l=130.00n
MPD1 dt db VDD VDD sg13_lv_pmos m=1 w=6.72u l=130.00n
* master latch, written while CLK is low
MPM1 m1 m4 VDD VDD sg13_lv_pmos m=1 w=3.36u l=130.00n
MNM1 m1 m2 VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n
MPM2 m2 m1 VDD VDD sg13_lv_pmos m=1 w=3.36u l=130.00n
MNM2 m2 m3 VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n
MPM3 m3 m2 VDD VDD sg13_lv_pmos m=1 w=3.36u l=130.00n
MNM3 m3 m4 VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n
MPM4 m4 m3 VDD VDD sg13_lv_pmos m=1 w=3.36u l=130.00n
MNM4 m4 m1 VSS VSS sg13_lv_nmos m=1 w=2.22u l=130.00n
MNW1 m1 ckb dt VSS sg13_lv_nmos m=1 w=800.00n l=130.00n
MPW1 m1 ck dt VDD sg13_lv_pmos m=1 w=1.68u l=130.00n
MNW2 m2 ckb db VSS sg13_lv_nmos m=1 w=800.00n l=130.00n
MPW2 m2 ck db VDD sg13_lv_pmos m=1 w=1.68u l=130.00n
MNW3 m3 ckb dt VSS sg13_lv_nmos m=1 w=800.00n l=130.00n
MPW3 m3 ck dt VDD sg13_lv_pmos m=1 w=1.68u l=130.00n
MNW4 m4 ckb db VSS sg13_lv_nmos m=1 w=800.00n l=130.00n
MPW4 m4 ck db VDD sg13_lv_pmos m=1 w=1.68u l=130.00n
* slave latch, written from the master while CLK is high
MPS1 s1 s4 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n
MNS1 s1 s2 VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n
MPS2 s2 s1 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n
MNS2 s2 s3 VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n
MPS3 s3 s2 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n
MNS3 s3 s4 VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n
MPS4 s4 s3 VDD VDD sg13_lv_pmos m=1 w=560.00n l=130.00n
MNS4 s4 s1 VSS VSS sg13_lv_nmos m=1 w=370.00n l=130.00n
MNT1 s1 ck m1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n
MPT1 s1 ckb m1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n
MNT2 s2 ck m2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n
MPT2 s2 ckb m2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n
MNT3 s3 ck m3 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n
MPT3 s3 ckb m3 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n
MNT4 s4 ck m4 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n
MPT4 s4 ckb m4 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n
* output, from the slave's node s2
MNQ Q s2 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n
MPQ Q s2 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n
.ENDS
