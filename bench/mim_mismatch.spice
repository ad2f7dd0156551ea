* MIM mismatch of single units against one m = 256 instance

* ==============================================================================
* mim_mismatch.spice   one mismatch draw of 256 units, two ways
* ==============================================================================

* The array schematic draws C256 as one instance with m = 256 and
* mult = 256, the extraction as 256 instances. Over mismatch samples both
* must scatter alike, about 0.014 % of C256.

vone  one_src 0 dc 0 ac 1
rone  one_src one 1
vall  all_src 0 dc 0 ac 1
rall  all_src all 1

* single units
* Four levels of four instances give 256 units, each with its own draw.
.subckt units4 top
xc1 top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xc2 top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xc3 top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
xc4 top 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1 mult=1
.ends
.subckt units16 top
x1 top units4
x2 top units4
x3 top units4
x4 top units4
.ends
.subckt units64 top
x1 top units16
x2 top units16
x3 top units16
x4 top units16
.ends
xs1 one units64
xs2 one units64
xs3 one units64
xs4 one units64

* one instance
xcg all 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256

.control
set num_threads=1
ac lin 1 1meg 1meg
let single_ff = mag(i(vone)) / (2 * pi * 1e6) * 1e15
let group_ff  = mag(i(vall)) / (2 * pi * 1e6) * 1e15
echo "single_ff = $&single_ff"
echo "group_ff = $&group_ff"
.endc
.end
