* index-sigma sigma check for ${cell}: the kit cell on the mismatch section, a PWL input pulse and a load
${models}
${netlist}
.temp ${temp}
vvpwr vpwr 0 ${vdd}
vvpb vpb 0 ${vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 ${input}
xdut a vgnd vnb vpb vpwr y ${cell}
cload y 0 ${load}
.end
