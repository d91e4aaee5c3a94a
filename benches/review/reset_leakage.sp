switch diffusion leakage into the AMU inverting input at ff, 125 C
* A 1/0.15 um lvt NMOS switch, off, both diffusions at VREF and its body on VSS.
* The drift rate is for one switch's two diffusions into a 2 pF feedback capacitor.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ff
.temp 125
xswitch drain gate source 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
vdrain drain 0 0.75
vsource source 0 0.75
vgate gate 0 0
.control
op
let leak_diffusion = -i(vdrain)
let leak_switch = -i(vdrain) - i(vsource)
let drift_v_per_s = leak_switch / 2e-12
print leak_diffusion leak_switch drift_v_per_s
.endc
.end
