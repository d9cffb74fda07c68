* LADCOL pixel converter
.subckt ladcol_pixel PD CLK RST RST_DARK COL VREF VRST VBN VBD VCAS VDD VSS DGND VDDS VSSS

* the drawn cell, with the core's V_int test port left inside
* RST_DARK only runs through the cell, on its way to the dark row.
Xcore PD CLK RST COL VREF VRST VBN VBD VCAS VDD VSS DGND VDDS VSSS VINT ladcol_pixel_core
.ends ladcol_pixel
