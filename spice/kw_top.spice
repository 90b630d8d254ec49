* kalagewatch row and monitor

.subckt kw_top EN TEST PD_RST RUN WLI PRE_N WE SAE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VCO_OUT VDDA VDDM VSS

xrow WLI TEST IWLT PRE_N WE SAE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDA VDDAR VSS kw_row16
xmon EN TEST PD_RST RUN IWLT VCO_OUT VDDA VDDAR VDDM VSS kw_monitor

.ends kw_top
