* dev_p_off_x2.cdl    device-only case of the area-model test, off the rails
.SUBCKT dev_p_off_x2 D G S VDD VSS
*.PININFO D:O G:I S:O VDD:B VSS:B
M0 D G S VDD sg13_lv_pmos m=1 w=2.24u l=130n
.ENDS
