.subckt feldspar_clock VDD VSS EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CLK
* Every block but the latch takes RUN as its enable. RUN follows EN only
* while Q is low, so the oscillator finishes a high phase before it stops.

* BIAS
xladder VDD VSS RUN VREF fc_ladder
xota VDD VSS VREF FB VG PG fc_ota
xiref VDD VSS RUN VG FB PG fc_iref

* CHARGE PATH
xtrim VDD VSS RUN PG TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IOUT fc_trim
xswitches VDD VSS IOUT CA CB PHA PHA_B PHB PHB_B fc_switches
xcaps CA CB VSS fc_caps

* COMPARATORS
* Their tails mirror PGC, which rises with temperature and holds the delay,
* not PG, which follows VDD.
xcbias VDD VSS RUN PGC fc_cbias
xcompa VDD VSS RUN CA VREF PGC SETA fc_comparator
xcompb VDD VSS RUN CB VREF PGC SETB fc_comparator

* LOGIC
xlatch VDD VSS EN SETA SETB PHA PHA_B PHB PHB_B Q RUN fc_latch
xoutbuf VDD VSS RUN Q CLK fc_outbuf

* WIRE LOADS
* Estimated from the floorplan at about 0.1 fF/um of routing. CA and CB get
* the same length so the two half periods match.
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
.ends feldspar_clock
