* Sixteen-row bench column

.subckt column BL BLB WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDDA VSS

* Cells
xrow0  BL BLB WL0  VDDA VSS sram_cell
xrow1  BL BLB WL1  VDDA VSS sram_cell
xrow2  BL BLB WL2  VDDA VSS sram_cell
xrow3  BL BLB WL3  VDDA VSS sram_cell
xrow4  BL BLB WL4  VDDA VSS sram_cell
xrow5  BL BLB WL5  VDDA VSS sram_cell
xrow6  BL BLB WL6  VDDA VSS sram_cell
xrow7  BL BLB WL7  VDDA VSS sram_cell
xrow8  BL BLB WL8  VDDA VSS sram_cell
xrow9  BL BLB WL9  VDDA VSS sram_cell
xrow10 BL BLB WL10 VDDA VSS sram_cell
xrow11 BL BLB WL11 VDDA VSS sram_cell
xrow12 BL BLB WL12 VDDA VSS sram_cell
xrow13 BL BLB WL13 VDDA VSS sram_cell
xrow14 BL BLB WL14 VDDA VSS sram_cell
xrow15 BL BLB WL15 VDDA VSS sram_cell

* Bitline wire in four pieces
* The cells add about 4.5 fF of junction and overlap to each line at 1.8 V (tt),
* so 15.6 fF of wire brings each line to 20 fF.
cwire_bl_0   BL  VSS 3.9f
cwire_bl_1   BL  VSS 3.9f
cwire_bl_2   BL  VSS 3.9f
cwire_bl_3   BL  VSS 3.9f
cwire_blb_0  BLB VSS 3.9f
cwire_blb_1  BLB VSS 3.9f
cwire_blb_2  BLB VSS 3.9f
cwire_blb_3  BLB VSS 3.9f

.ends column
