* ----------------------------------------------------------------------------
* uvr_tiehi.cdl    hardened tie-high
* ----------------------------------------------------------------------------
.SUBCKT uvr_tiehi HI VDD VSS
*.PININFO HI:O VDD:B VSS:B
MN0 n1 n1 VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n
MP0 HI n1 VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n
.ENDS
