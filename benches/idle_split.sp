* Typed out by scripts/gen_idle_split.py from spice/feldspar_clock.spice; edit the script, not this file.
.subckt idle_split VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK
vladder VDD vdd_ladder 0
vota VDD vdd_ota 0
viref VDD vdd_iref 0
vtrim VDD vdd_trim 0
vswitches VDD vdd_switches 0
vcbias VDD vdd_cbias 0
vcompa VDD vdd_compa 0
vcompb VDD vdd_compb 0
vlatch VDD vdd_latch 0
voutbuf VDD vdd_outbuf 0
xladder vdd_ladder VSS RUN VREF fc_ladder
xota vdd_ota VSS VREF FB VG PG fc_ota
xiref vdd_iref VSS RUN VG FB PG fc_iref
xtrim vdd_trim VSS RUN PG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT fc_trim
xswitches vdd_switches VSS IOUT CA CB PHA PHA_B PHB PHB_B fc_switches
xcaps CA CB VSS fc_caps
xcbias vdd_cbias VSS RUN PGC fc_cbias
xcompa vdd_compa VSS RUN CA VREF PGC SETA fc_comparator
xcompb vdd_compb VSS RUN CB VREF PGC SETB fc_comparator
xlatch vdd_latch VSS EN SETA SETB PHA PHA_B PHB PHB_B Q RUN fc_latch
xoutbuf vdd_outbuf VSS RUN Q CLK fc_outbuf
cw_vref VREF VSS 30f
cw_pg PG VSS 40f
cw_pgc PGC VSS 30f
cw_vg VG VSS 5f
cw_fb FB VSS 5f
cw_iout IOUT VSS 15f
cw_ca CA VSS 10f
cw_cb CB VSS 10f
cw_seta SETA VSS 10f
cw_setb SETB VSS 10f
cw_pha PHA VSS 10f
cw_phab PHA_B VSS 10f
cw_phb PHB VSS 10f
cw_phbb PHB_B VSS 10f
cw_q Q VSS 5f
cw_run RUN VSS 60f
.ends idle_split
