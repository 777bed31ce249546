* index-sigma stepped resistor across 1 V
.param rload=1k
vsupply supply 0 dc 1
rload supply 0 {rload}
.end
