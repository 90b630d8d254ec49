* kalagewatch row and monitor with split supplies for current measurements

* Same connections as kw_top, but the header and the I-V stage have their own VDDA pins and
* a zero-volt probe reads the current that the row takes from its rail.
.subckt kw_top_split EN TEST PD_RST RUN WLI PRE_N WE SAE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VCO_OUT VDDA VDDM VSS VDDA_HDR VDDA_IVS

xrow WLI TEST IWLT PRE_N WE SAE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDDA VDDAR_ROW VSS kw_row16
vprobe VDDAR VDDAR_ROW 0

xhdr VDDA_HDR VSNS VDDAR TEST VSS kw_hdr
xivs VDDA_IVS VSNS VIV VZ ISNK EN VSS kw_ivs
xpkd VIV HOLD PD_RST ITAIL_PK ILIM EN VDDM VSS kw_pkd
xvco HOLD VZ ITAIL_VCO IMIN EN RUN VCO_OUT VDDM VSS kw_vco
xbias EN ISNK ITAIL_PK ILIM ITAIL_VCO IMIN IWLT VDDM VSS kw_bias

* same estimated wires as kw_monitor
xwvsns VSNS VSS cparasitic c=40f
xwviv VIV VSS cparasitic c=15f
xwvz VZ VSS cparasitic c=25f
xwhold HOLD VSS cparasitic c=15f
xwisnk ISNK VSS cparasitic c=20f
xwitpk ITAIL_PK VSS cparasitic c=20f
xwilim ILIM VSS cparasitic c=20f
xwitvco ITAIL_VCO VSS cparasitic c=20f
xwimin IMIN VSS cparasitic c=20f
xwiwlt IWLT VSS cparasitic c=40f
xwvco VCO_OUT VSS cparasitic c=10f

.ends kw_top_split
