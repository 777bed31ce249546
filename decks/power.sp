* index-sigma power check for ${cell}: its supplies, one ramped input and a load
${models}
${netlist}
${options}
.param cload=1f
vvpwr vpwr 0 ${vdd}
vvpb vpb 0 ${vdd}
vvgnd vgnd 0 0
vvnb vnb 0 0
${inputs}
xdut ${ports} ${cell}
cload ${output} 0 {cload}
.end
