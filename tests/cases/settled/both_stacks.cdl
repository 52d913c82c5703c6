* ----------------------------------------------------------------------------
* both_stacks.cdl    test case: a gate with devices in series in both bands
* ----------------------------------------------------------------------------
.SUBCKT both_stacks A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n
MP0 p1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n
MP1 Y B p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n
.ENDS
