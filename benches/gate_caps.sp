* Gate lines of rzlogic loaded as both DAC switches and the bus across the macro, for benches of the
* quantizer's cells alone. Each line carries the gate area of two drawn dac_sw at 8.3 fF/um2 plus
* 0.5 fF/um of overlap, read from Magic's extraction of dac_sw.

.include spice/wires.spice

cup up 0 52f
cupb upb 0 178f
cdn dn 0 52f
cdnb dnb 0 178f
crz rz 0 14f
crzb rzb 0 68f
xbus up upb dn dnb rz rzb vss gate_wires
