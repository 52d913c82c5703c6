* ----------------------------------------------------------------------------
* uvr_fill1.cdl    filler of one site
* ----------------------------------------------------------------------------
.SUBCKT uvr_fill1 VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
