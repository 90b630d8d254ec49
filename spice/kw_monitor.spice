* kalagewatch monitor channel

.subckt kw_monitor EN TEST PD_RST RUN IWLT VCO_OUT VDDA VDDAR VDDM VSS

* header, steering and sense
xhdr VDDA VSNS VDDAR TEST VSS kw_hdr
xivs VDDA VSNS VIV VZ ISNK EN VSS kw_ivs

* peak detector and VCO
xpkd VIV HOLD PD_RST ITAIL_PK ILIM EN VDDM VSS kw_pkd
xvco HOLD VZ ITAIL_VCO IMIN EN RUN VCO_OUT VDDM VSS kw_vco

* bias
xbias EN ISNK ITAIL_PK ILIM ITAIL_VCO IMIN IWLT VDDM VSS kw_bias

* estimated wires between the blocks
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

.ends kw_monitor
