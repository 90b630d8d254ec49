* 16-cell memory row

.subckt kw_row16 WLI TEST IWLT PRE_N WE SAE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14
+ D15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDA VDDAR VSS

* cells on the array rail
xc0 BL0 BLB0 WL VDDAR VSS kw_bitcell
xc1 BL1 BLB1 WL VDDAR VSS kw_bitcell
xc2 BL2 BLB2 WL VDDAR VSS kw_bitcell
xc3 BL3 BLB3 WL VDDAR VSS kw_bitcell
xc4 BL4 BLB4 WL VDDAR VSS kw_bitcell
xc5 BL5 BLB5 WL VDDAR VSS kw_bitcell
xc6 BL6 BLB6 WL VDDAR VSS kw_bitcell
xc7 BL7 BLB7 WL VDDAR VSS kw_bitcell
xc8 BL8 BLB8 WL VDDAR VSS kw_bitcell
xc9 BL9 BLB9 WL VDDAR VSS kw_bitcell
xc10 BL10 BLB10 WL VDDAR VSS kw_bitcell
xc11 BL11 BLB11 WL VDDAR VSS kw_bitcell
xc12 BL12 BLB12 WL VDDAR VSS kw_bitcell
xc13 BL13 BLB13 WL VDDAR VSS kw_bitcell
xc14 BL14 BLB14 WL VDDAR VSS kw_bitcell
xc15 BL15 BLB15 WL VDDAR VSS kw_bitcell

* column periphery
xcol0 BL0 BLB0 PRE_N WE D0 SAE Q0 VDDA VSS kw_colio
xcol1 BL1 BLB1 PRE_N WE D1 SAE Q1 VDDA VSS kw_colio
xcol2 BL2 BLB2 PRE_N WE D2 SAE Q2 VDDA VSS kw_colio
xcol3 BL3 BLB3 PRE_N WE D3 SAE Q3 VDDA VSS kw_colio
xcol4 BL4 BLB4 PRE_N WE D4 SAE Q4 VDDA VSS kw_colio
xcol5 BL5 BLB5 PRE_N WE D5 SAE Q5 VDDA VSS kw_colio
xcol6 BL6 BLB6 PRE_N WE D6 SAE Q6 VDDA VSS kw_colio
xcol7 BL7 BLB7 PRE_N WE D7 SAE Q7 VDDA VSS kw_colio
xcol8 BL8 BLB8 PRE_N WE D8 SAE Q8 VDDA VSS kw_colio
xcol9 BL9 BLB9 PRE_N WE D9 SAE Q9 VDDA VSS kw_colio
xcol10 BL10 BLB10 PRE_N WE D10 SAE Q10 VDDA VSS kw_colio
xcol11 BL11 BLB11 PRE_N WE D11 SAE Q11 VDDA VSS kw_colio
xcol12 BL12 BLB12 PRE_N WE D12 SAE Q12 VDDA VSS kw_colio
xcol13 BL13 BLB13 PRE_N WE D13 SAE Q13 VDDA VSS kw_colio
xcol14 BL14 BLB14 PRE_N WE D14 SAE Q14 VDDA VSS kw_colio
xcol15 BL15 BLB15 PRE_N WE D15 SAE Q15 VDDA VSS kw_colio

* word-line driver and wire
xwl WLI TEST IWLT WL VDDA VSS kw_wldrv
xcwl WL VSS cparasitic c=8f

* other 63 rows
xload BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 VDDAR VSS kw_arrload
.ends
