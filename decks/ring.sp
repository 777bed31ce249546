* index-sigma ring reference: ${stages} stages of ${cell}
${models}
${netlist}
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
${instances}
${wires}
.ic v(${start})=0
.end
