* other_cell.cdl    test case of the schematic reader
.SUBCKT uvr_inv_x2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
