* Broken device model for the tables tests: the subcircuit names a model that does not exist.
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b
+ l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8_lvt d g s b no_such_model l={l} w={w}
.ends sky130_fd_pr__nfet_01v8_lvt
