kit multiplier: one instance with m and mult against repeated instances
.lib %{library} %{corner}
.temp 85
VS s 0 1.2
VB b 0 1.2
VG g 0 0.6
VR r 0 0
X1 r g s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3.13 ad=0.44 as=0.44 pd=3.4 ps=3.4
X2 r g s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3.13 ad=0.44 as=0.44 pd=3.4 ps=3.4
X3 r g s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3.13 ad=0.44 as=0.44 pd=3.4 ps=3.4
VM m 0 0
XM m g s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3.13 ad=0.44 as=0.44 pd=3.4 ps=3.4 m=3 mult=3
VO o 0 0
XO o g s b sky130_fd_pr__pfet_01v8_lvt L=0.5 W=3.13 ad=0.44 as=0.44 pd=3.4 ps=3.4
.control
op
let repeated = i(vr)
let multiplied = i(vm)
let single = i(vo)
echo "repeated = $&repeated"
echo "multiplied = $&multiplied"
echo "single = $&single"
.endc
.end
