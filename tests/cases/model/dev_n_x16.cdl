* dev_n_x16.cdl    device-only case of the area-model test
.SUBCKT dev_n_x16 D G VDD VSS
*.PININFO D:O G:I VDD:B VSS:B
M0 D G VSS VSS sg13_lv_nmos m=1 w=11.84u l=130n
.ENDS
