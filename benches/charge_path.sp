* TRIM PINS
* The pins' drives vt0 to vt5 and the source vramp on CA belong to the deck
* that includes this one.
rt0 t0_drive t0 1k
rt1 t1_drive t1 1k
rt2 t2_drive t2 1k
rt3 t3_drive t3 1k
rt4 t4_drive t4 1k
rt5 t5_drive t5 1k

* CHARGE PATH
* PHA is held on, so IOUT reaches CA through its steering switch, and CB
* stays discharged.
xtrim vdd 0 en pg t0 t1 t2 t3 t4 t5 iout fc_trim
xswitches vdd 0 iout ca cb pha pha_b phb phb_b fc_switches
xcaps ca cb 0 fc_caps
vpha pha_drive 0 {vdd}
vphb phb_drive 0 0
rpha pha_drive pha 1k
rphab 0 pha_b 1k
rphb phb_drive phb 1k
rphbb pha_drive phb_b 1k
