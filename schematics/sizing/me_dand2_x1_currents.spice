* me_dand2_x1 keeper sizing: keeper on-current vs pull-down stack current (DC)
* Run by schematics/sizing/run.tcl in a run folder with corner.inc (.lib, .temp, .param vdd).
* Keeper: sg13_lv_pmos W=0.30, gate 0, source/bulk VDD, drain at 0 (full Vds) and at VDD/2,
*         for each candidate L (and longer ones for reference).
* Stack:  three sg13_lv_nmos W=0.30 L=0.13 in series (A, B, foot), gates at VDD,
*         top (D) at VDD (full Vds) and at VDD/2.
.include corner.inc

VVDD vdd 0 {vdd}
VHALF half 0 {vdd/2}

.param wk=0.30u
* candidate set {0.13 0.26 0.39 0.50 0.65} plus longer L for reference
XK013 k013 0 vdd vdd sg13_lv_pmos w={wk} l=0.13u ng=1 m=1
VK013 k013 0 0
XH013 h013 0 vdd vdd sg13_lv_pmos w={wk} l=0.13u ng=1 m=1
VH013 h013 half 0
XK026 k026 0 vdd vdd sg13_lv_pmos w={wk} l=0.26u ng=1 m=1
VK026 k026 0 0
XH026 h026 0 vdd vdd sg13_lv_pmos w={wk} l=0.26u ng=1 m=1
VH026 h026 half 0
XK039 k039 0 vdd vdd sg13_lv_pmos w={wk} l=0.39u ng=1 m=1
VK039 k039 0 0
XH039 h039 0 vdd vdd sg13_lv_pmos w={wk} l=0.39u ng=1 m=1
VH039 h039 half 0
XK050 k050 0 vdd vdd sg13_lv_pmos w={wk} l=0.50u ng=1 m=1
VK050 k050 0 0
XH050 h050 0 vdd vdd sg13_lv_pmos w={wk} l=0.50u ng=1 m=1
VH050 h050 half 0
XK065 k065 0 vdd vdd sg13_lv_pmos w={wk} l=0.65u ng=1 m=1
VK065 k065 0 0
XH065 h065 0 vdd vdd sg13_lv_pmos w={wk} l=0.65u ng=1 m=1
VH065 h065 half 0
XK080 k080 0 vdd vdd sg13_lv_pmos w={wk} l=0.80u ng=1 m=1
VK080 k080 0 0
XH080 h080 0 vdd vdd sg13_lv_pmos w={wk} l=0.80u ng=1 m=1
VH080 h080 half 0
XK100 k100 0 vdd vdd sg13_lv_pmos w={wk} l=1.00u ng=1 m=1
VK100 k100 0 0
XH100 h100 0 vdd vdd sg13_lv_pmos w={wk} l=1.00u ng=1 m=1
VH100 h100 half 0
XK130 k130 0 vdd vdd sg13_lv_pmos w={wk} l=1.30u ng=1 m=1
VK130 k130 0 0
XH130 h130 0 vdd vdd sg13_lv_pmos w={wk} l=1.30u ng=1 m=1
VH130 h130 half 0
XK160 k160 0 vdd vdd sg13_lv_pmos w={wk} l=1.60u ng=1 m=1
VK160 k160 0 0
XH160 h160 0 vdd vdd sg13_lv_pmos w={wk} l=1.60u ng=1 m=1
VH160 h160 half 0
XK200 k200 0 vdd vdd sg13_lv_pmos w={wk} l=2.00u ng=1 m=1
VK200 k200 0 0
XH200 h200 0 vdd vdd sg13_lv_pmos w={wk} l=2.00u ng=1 m=1
VH200 h200 half 0

XSA sd  vdd s1 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XSB s1  vdd s2 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XSF s2  vdd 0  0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
VS  vdd sd 0
XTA td  vdd t1 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XTB t1  vdd t2 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XTF t2  vdd 0  0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
VT  half td 0


* DC fight: keeper fully on (gate 0, as with X still low) against the conducting stack;
* v(f<L>) is where the dynamic node settles, to compare with the output inverter trip point
XF013  f013 0 vdd vdd sg13_lv_pmos w={wk} l=0.13u ng=1 m=1
XF013A f013 vdd f013a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF013B f013a vdd f013b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF013F f013b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF026  f026 0 vdd vdd sg13_lv_pmos w={wk} l=0.26u ng=1 m=1
XF026A f026 vdd f026a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF026B f026a vdd f026b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF026F f026b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF039  f039 0 vdd vdd sg13_lv_pmos w={wk} l=0.39u ng=1 m=1
XF039A f039 vdd f039a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF039B f039a vdd f039b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF039F f039b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF050  f050 0 vdd vdd sg13_lv_pmos w={wk} l=0.50u ng=1 m=1
XF050A f050 vdd f050a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF050B f050a vdd f050b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF050F f050b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF065  f065 0 vdd vdd sg13_lv_pmos w={wk} l=0.65u ng=1 m=1
XF065A f065 vdd f065a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF065B f065a vdd f065b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF065F f065b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF080  f080 0 vdd vdd sg13_lv_pmos w={wk} l=0.80u ng=1 m=1
XF080A f080 vdd f080a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF080B f080a vdd f080b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF080F f080b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF100  f100 0 vdd vdd sg13_lv_pmos w={wk} l=1.00u ng=1 m=1
XF100A f100 vdd f100a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF100B f100a vdd f100b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF100F f100b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF130  f130 0 vdd vdd sg13_lv_pmos w={wk} l=1.30u ng=1 m=1
XF130A f130 vdd f130a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF130B f130a vdd f130b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF130F f130b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF160  f160 0 vdd vdd sg13_lv_pmos w={wk} l=1.60u ng=1 m=1
XF160A f160 vdd f160a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF160B f160a vdd f160b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF160F f160b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF200  f200 0 vdd vdd sg13_lv_pmos w={wk} l=2.00u ng=1 m=1
XF200A f200 vdd f200a 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF200B f200a vdd f200b 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XF200F f200b vdd 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output inverter trip point (MPO 0.40/0.13, MNO 0.30/0.13): DC sweep below
XIP io ii vdd vdd sg13_lv_pmos w=0.40u l=0.13u ng=1 m=1
XIN io ii 0 0 sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
VII ii 0 0

.control
set num_threads=1
op
echo "RES ik_full_0.13 $&i(vk013)"
echo "RES ik_half_0.13 $&i(vh013)"
echo "RES ik_full_0.26 $&i(vk026)"
echo "RES ik_half_0.26 $&i(vh026)"
echo "RES ik_full_0.39 $&i(vk039)"
echo "RES ik_half_0.39 $&i(vh039)"
echo "RES ik_full_0.50 $&i(vk050)"
echo "RES ik_half_0.50 $&i(vh050)"
echo "RES ik_full_0.65 $&i(vk065)"
echo "RES ik_half_0.65 $&i(vh065)"
echo "RES ik_full_0.80 $&i(vk080)"
echo "RES ik_half_0.80 $&i(vh080)"
echo "RES ik_full_1.00 $&i(vk100)"
echo "RES ik_half_1.00 $&i(vh100)"
echo "RES ik_full_1.30 $&i(vk130)"
echo "RES ik_half_1.30 $&i(vh130)"
echo "RES ik_full_1.60 $&i(vk160)"
echo "RES ik_half_1.60 $&i(vh160)"
echo "RES ik_full_2.00 $&i(vk200)"
echo "RES ik_half_2.00 $&i(vh200)"
echo "RES is_full $&i(vs)"
echo "RES is_half $&i(vt)"
echo "RES vf_0.13 $&v(f013)"
echo "RES vf_0.26 $&v(f026)"
echo "RES vf_0.39 $&v(f039)"
echo "RES vf_0.50 $&v(f050)"
echo "RES vf_0.65 $&v(f065)"
echo "RES vf_0.80 $&v(f080)"
echo "RES vf_1.00 $&v(f100)"
echo "RES vf_1.30 $&v(f130)"
echo "RES vf_1.60 $&v(f160)"
echo "RES vf_2.00 $&v(f200)"
let vd = v(vdd)
dc VII 0 $&vd 1m
meas dc vtrip WHEN v(io)=v(ii)
echo "RES vtrip $&vtrip"
.endc
.end
