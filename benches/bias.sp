* Bias trim characteristic
.param vsup={vdd} code=8
vdd vdd 0 {vsup}

* trim pins, CMOS levels through 1 kOhm
v3 drive3 0 {vsup*floor(code/8)}
v2 drive2 0 {vsup*(floor(code/4)-2*floor(code/8))}
v1 drive1 0 {vsup*(floor(code/2)-2*floor(code/4))}
v0 drive0 0 {vsup*(code-2*floor(code/2))}
r3 drive3 trim3 1k
r2 drive2 trim2 1k
r1 drive1 trim1 1k
r0 drive0 trim0 1k

xdut vdd 0 trim3 trim2 trim1 trim0 vbn_f vbn_u vcm vcn vbp_u bias

* tail and cascode loads
xlfa 0 vbn_f 0 0 sg13_lv_nmos w=560u l=2u ng=70
xlfb 0 vbn_f 0 0 sg13_lv_nmos w=72u l=2u ng=18
xlu 0 vbn_u 0 0 sg13_lv_nmos w=200u l=2u ng=25
xlm 0 vcm 0 0 sg13_lv_nmos w=50u l=2u ng=25
xln 0 vcn 0 0 sg13_lv_nmos w=100u l=0.5u ng=25

* tail mirrors
* The drains sit where a gm cell's tail node sits, one input device under vcm.
vpf tailf mf 0
vpu tailu mu 0
xsrcf vdd vcm tailf 0 sg13_lv_nmos w=2u l=0.5u ng=1
xsrcu vdd vcm tailu 0 sg13_lv_nmos w=2u l=0.5u ng=1
xmf mf vbn_f 0 0 sg13_lv_nmos w=8u l=2u ng=1
xmu mu vbn_u 0 0 sg13_lv_nmos w=8u l=2u ng=1

* input devices at the mirrored currents
* Each is diode-connected, so its gm is read straight from the model at the tail current.
ff 0 inf vpf 1
fu 0 inu vpu 1
xinf inf inf 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
xinu inu inu 0 0 sg13_lv_nmos w=2u l=0.5u ng=1

.control
set num_threads=1
let iref = vector(16)
let gm = vector(16)
let loop = vector(16)
let k = 0
let gm_mid_us = 0
let iref_mid_ua = 0
let gm_untrimmed_us = 0

* sweep the code
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code=$c
  reset
  op
  let iref[k] = 1e6*vpf#branch
  let gm[k] = 1e6*@n.xinf.nsg13_lv_nmos[gm]
  let gm1 = @n.xdut.xm1f.nsg13_lv_nmos[gm]
  let gm2 = @n.xdut.xm2f.nsg13_lv_nmos[gm]
  let rtap = (v(xdut.sel_f) - v(xdut.foot_f))/@n.xdut.xm1f.nsg13_lv_nmos[ids]
  let loop[k] = gm2*(1/gm1 - rtap)
  let iref_now = iref[k]
  let gm_now = gm[k]
  let loop_now = loop[k]
  echo "code $c: iref_ua = $&iref_now gm_us = $&gm_now loop_gain = $&loop_now"
  if $c = 8
    let gm_mid_us = gm[k]
    let iref_mid_ua = iref[k]
    let gm_untrimmed_us = 1e6*@n.xinu.nsg13_lv_nmos[gm]
  end
  let k = k + 1
  destroy all
end

* steps in gm and the whole range
let steps = vector(15)
let j = 0
while j < 15
  let steps[j] = 100*(gm[j+1]/gm[j] - 1)
  let j = j + 1
end
let step_max_pct = vecmax(steps)
let step_min_pct = vecmin(steps)
let range_ratio = gm[15]/gm[0]
let low_ratio = gm[0]/gm_mid_us
let high_ratio = gm[15]/gm_mid_us
let loop_gain_max = vecmax(loop)
print steps
echo "gm_mid_us = $&gm_mid_us"
echo "iref_mid_ua = $&iref_mid_ua"
echo "gm_untrimmed_us = $&gm_untrimmed_us"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
echo "range_ratio = $&range_ratio"
echo "low_ratio = $&low_ratio"
echo "high_ratio = $&high_ratio"
echo "loop_gain_max = $&loop_gain_max"
.endc
.end
