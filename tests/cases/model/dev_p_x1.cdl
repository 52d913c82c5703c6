* dev_p_x1.cdl    device-only case of the area-model test
.SUBCKT dev_p_x1 D G VDD VSS
*.PININFO D:O G:I VDD:B VSS:B
M0 D G VDD VDD sg13_lv_pmos m=1 w=1.12u l=130n
.ENDS
