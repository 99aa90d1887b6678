* bombo-rail current limit: gate pull-up against sense current
.include ../cells/br_limit.spice
.param vdd=1.8

* supplies and bench sources
* The sense finger's source reads its current through a 0 V meter, and the pull-up lands on a
* source at a typical pass gate voltage in a short.
VIN vin 0 {vdd}
VSNS vin vins 0
VPULL pull 0 0.6

* floor diode, IBIAS through three units as in the sense mirror
IFI vin fi 1u
XFI fi fi 0 0 sky130_fd_pr__nfet_01v8 w=12 l=5 ad=1.74 as=3.6 pd=12.58 ps=25.2

* sense gate from a 1 kOhm source
VG vg_src 0 {vdd}
RG vg_src vg 1k

XDUT vin 0 fi vg pull vins br_limit

.control
save vsns#branch vpull#branch
dc vg 1.95 0 -2m

* read the pull-up at a sense current of 60 uA and at 20 uA
let sense = vsns#branch
let pull = vpull#branch
meas dc pull_60 find pull when sense=60u
meas dc pull_20 find pull when sense=20u
let pull_60u_ua = pull_60 * 1e6
let pull_20u_na = pull_20 * 1e9
echo "pull_60u_ua = $&pull_60u_ua"
echo "pull_20u_na = $&pull_20u_na"

* find the onset, where the pull-up reaches 1 uA, as a saturated pass current
meas dc onset_sense find sense when pull=1u
let onset_ma = onset_sense * 500 * 1000
echo "onset_ma = $&onset_ma"
.endc
.end
