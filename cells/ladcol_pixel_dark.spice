* LADCOL dark reference pixel converter
.subckt ladcol_pixel_dark PD CLK RST RST_DARK COL VREF VRST VBN VBD VCAS VDD VSS DGND VDDS VSSS

* the drawn cell of the dark row, reset from RST_DARK while RST runs through
Xcore PD CLK RST_DARK COL VREF VRST VBN VBD VCAS VDD VSS DGND VDDS VSSS VINT ladcol_pixel_core
.ends ladcol_pixel_dark
