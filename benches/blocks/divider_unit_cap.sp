* res_xhigh_po unit capacitance in the model
.include header.spice

* one unit of each string size, both ends on one source, and a second
* wide unit driven at one end with the other end held at 0 V
vwide wide 0 dc 0.9 ac 1
xwide wide wide 0 sky130_fd_pr__res_xhigh_po_1p41 l=121.70 mult=1
vnarrow narrow 0 dc 0.9 ac 1
xnarrow narrow narrow 0 sky130_fd_pr__res_xhigh_po_5p73 l=46.43 mult=1
vdrive drive 0 dc 0 ac 1
vfar far 0 dc 0 ac 0
xsplit drive far 0 sky130_fd_pr__res_xhigh_po_1p41 l=121.70 mult=1

.control
echo "solving at 1 MHz"
ac lin 1 1meg 1meg
let scale = 1e15/(2*pi*1e6)
let wide_fF = -imag(i(vwide))*scale
let narrow_fF = -imag(i(vnarrow))*scale
let wide_driven_end_fF = -imag(i(vdrive))*scale
let wide_through_body_fF = imag(i(vfar))*scale
print wide_fF narrow_fF wide_driven_end_fF wide_through_body_fF
.endc
.end
