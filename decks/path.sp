* index-sigma timed path deck for ${top} on ${library}
${models}
${subcircuits}
vvpwr vpwr 0 ${vdd}
vvgnd vgnd 0 0
${sources}
${instances}
${loads}
.end
