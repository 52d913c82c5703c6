* ----------------------------------------------------------------------------
* uvr_nor2_x2.cdl    hardened two-input NOR, drive x2
* ----------------------------------------------------------------------------
.SUBCKT uvr_nor2_x2 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=2.24u l=130.00n
MP1 Y B n1 VDD sg13_lv_pmos m=1 w=2.24u l=130.00n
.ENDS
