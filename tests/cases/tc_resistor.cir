* resistor with temperature coefficients across 1 V
.param rnom=1k
vsupply supply 0 dc 1
rload supply 0 {rnom} tc1=2e-3 tc2=1e-6
.end
