* dev_n_off_x1.cdl    device-only case of the area-model test, off the rails
.SUBCKT dev_n_off_x1 D G S VDD VSS
*.PININFO D:O G:I S:O VDD:B VSS:B
M0 D G S VSS sg13_lv_nmos m=1 w=0.74u l=130n
.ENDS
