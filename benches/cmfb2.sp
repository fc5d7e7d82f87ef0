Common-mode loop of OTA2, CMFB in hold, in the p2 and p1 networks
* Both networks run side by side, each with its own bias, OTA and CMFB, and are probed at once.

* bench sources
vdd vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vref 100
vlp lpsrc 0 {lp*vdd}
rlp lpsrc lp 1k
vhisrc hisrc 0 {vdd}
rhi hisrc hi 50
vlosrc losrc 0 0
rlo losrc lo 50

.subckt cu1 a b
xc a b cap_cmim w=10u l=10u
.ends

.subckt cu2 a b
x1 a b cu1
x2 a b cu1
.ends

.subckt cu4 a b
x1 a b cu2
x2 a b cu2
.ends


* p2 network: Cs2 and Ca2 on the summing node
xbiasa lp vref vdd 0 avbp1 avbp2 avbpc avbnc avbn avcmo avcmi arst arstb bias
xotaa asp asn aop aon acmc avbp2 avbpc avbnc avbn vdd 0 ota2
vinjap aop axp dc 0 ac 0
vinjan aon axn dc 0 ac 0
iinjap 0 aop dc 0 ac 0
iinjan 0 aon dc 0 ac 0
xcmfba axp axn acmc avcmo avbn hi lo lo hi vdd 0 cmfb

* Stored charge of the floating capacitors. The paths are 100M at DC and 1T in AC,
* because at 1T switch leakage sets the operating point (tens of mV at ss_hot) and ngspice fails to converge.
rshap axp ashp 100Meg ac=1T
bshap ashp acmc v = v(avcmo) - v(avbn)
rshan axn ashn 100Meg ac=1T
bshan ashn acmc v = v(avcmo) - v(avbn)

xcia asp axn cu4
xcib asn axp cu4
rcip asp acip 100Meg ac=1T
bcip axn acip v = v(avcmo) - v(avcmi)
rcin asn acin 100Meg ac=1T
bcin axp acin v = v(avcmo) - v(avcmi)

xcsap atp abp cu2
xcsan atn abn cu2
xsw1 atp avcmo hi lo vdd 0 tgate
xsw2 atn avcmo hi lo vdd 0 tgate
xsw3 abp asp hi lo vdd 0 tgate
xsw4 abn asn hi lo vdd 0 tgate
xcaap aap acp cu1
xcaan aan acn cu1
xsw5 aap vref hi lo vdd 0 tgate
xsw6 aan 0 hi lo vdd 0 tgate
xsw7 acp asp hi lo vdd 0 tgate
xsw8 acn asn hi lo vdd 0 tgate
xcpa asp 0 cparasitic c=10f
xcpb asn 0 cparasitic c=10f

* comparator inputs
xcla axp 0 cparasitic c=30f
xclb axn 0 cparasitic c=30f
* power-up reset switches, open
xrsap asp avcmi lo hi vdd 0 tgate
xrsan asn avcmi lo hi vdd 0 tgate
xroap axp avcmo lo hi vdd 0 tgate
xroan axn avcmo lo hi vdd 0 tgate

* p1 network: Ci2 alone, Cs2 and Ca2 sampling elsewhere
xbiasb lp vref vdd 0 bvbp1 bvbp2 bvbpc bvbnc bvbn bvcmo bvcmi brst brstb bias
xotab bsp bsn bop bon bcmc bvbp2 bvbpc bvbnc bvbn vdd 0 ota2
vinjbp bop bxp dc 0 ac 0
vinjbn bon bxn dc 0 ac 0
iinjbp 0 bop dc 0 ac 0
iinjbn 0 bon dc 0 ac 0
xcmfbb bxp bxn bcmc bvcmo bvbn hi lo lo hi vdd 0 cmfb
rshbp bxp bshp 100Meg ac=1T
bshbp bshp bcmc v = v(bvcmo) - v(bvbn)
rshbn bxn bshn 100Meg ac=1T
bshbn bshn bcmc v = v(bvcmo) - v(bvbn)

xcib1 bsp bxn cu4
xcib2 bsn bxp cu4
rcibp bsp bcip 100Meg ac=1T
bcibp bxn bcip v = v(bvcmo) - v(bvcmi)
rcibn bsn bcin 100Meg ac=1T
bcibn bxp bcin v = v(bvcmo) - v(bvcmi)
xcpbp bsp 0 cparasitic c=10f
xcpbn bsn 0 cparasitic c=10f

xclbp bxp 0 cparasitic c=30f
xclbn bxn 0 cparasitic c=30f
* power-up reset switches, open
xrsbp bsp bvcmi lo hi vdd 0 tgate
xrsbn bsn bvcmi lo hi vdd 0 tgate
xrobp bxp bvcmo lo hi vdd 0 tgate
xrobn bxn bvcmo lo hi vdd 0 tgate

* CMFB range: a copy of OTA2 with its outputs held at VCMO and cmc swept
* The low end is the cmc at which the cmc device carries 10% of its operating current, so it
* is all but off. The high end is the cmc at which it leaves saturation (vds = vdsat).
* We do not take the ends from the open-loop output common mode, because its gain from cmc
* is about 60 dB and the VCMO +-0.5 V window spans only about 1 mV of cmc.
* The copy takes the p2 network's bias through buffers. A bias cell of its own, or the bias
* lines themselves, moved that network's operating point (ss_cold, lp = 1) or its loop gain.
ebp2 cvbp2 0 avbp2 0 1
ebpc cvbpc 0 avbpc 0 1
ebnc cvbnc 0 avbnc 0 1
ebn cvbn 0 avbn 0 1
ecmi cvcmi 0 avcmi 0 1
ecmo cvcmo 0 avcmo 0 1
xotac cvcmi cvcmi cop con ccmc cvbp2 cvbpc cvbnc cvbn vdd 0 ota2
eop cop 0 cvcmo 0 1
eon con 0 cvcmo 0 1
vcmc ccmc 0 0

.control
op
let vocm_a = (v(axp) + v(axn))/2 - v(avcmo)
let vocm_b = (v(bxp) + v(bxn))/2 - v(bvcmo)
let vicm_a = (v(asp) + v(asn))/2 - v(avcmi)
let vicm_b = (v(bsp) + v(bsn))/2 - v(bvcmi)
let vocm_err_mv = 1000*max(abs(vocm_a), abs(vocm_b))
let vicm_err_mv = 1000*max(abs(vicm_a), abs(vicm_b))
if vocm_err_mv > 10 or vicm_err_mv > 10
  echo operating point off its common mode, no figures
  quit 1
end
print vocm_err_mv vicm_err_mv

* voltage injection, then current injection, common mode
alter vinjap acmag=1
alter vinjan acmag=1
alter vinjbp acmag=1
alter vinjbn acmag=1
ac dec 20 1 10g
alter vinjap acmag=0
alter vinjan acmag=0
alter vinjbp acmag=0
alter vinjbn acmag=0
alter iinjap acmag=1
alter iinjan acmag=1
alter iinjbp acmag=1
alter iinjbn acmag=1
ac dec 20 1 10g

let v1 = (ac1.v(aop) + ac1.v(aon))/2
let i1 = (ac1.i(vinjap) + ac1.i(vinjan))/2
let v2 = (v(aop) + v(aon))/2
let i2 = (i(vinjap) + i(vinjan))/2
let ta = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let v1 = (ac1.v(bop) + ac1.v(bon))/2
let i1 = (ac1.i(vinjbp) + ac1.i(vinjbn))/2
let v2 = (v(bop) + v(bon))/2
let i2 = (i(vinjbp) + i(vinjbn))/2
let tb = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let ta_db = db(ta)
let tb_db = db(tb)
let ta_deg = 180/pi*cph(ta)
let tb_deg = 180/pi*cph(tb)
meas ac pha find ta_deg when ta_db=0
meas ac phb find tb_deg when tb_db=0
let pm_deg = 180 + (pha + phb - abs(pha - phb))/2
print pm_deg

* cmc range ends
save all @n.xotac.xm12.nsg13_hv_nmos[ids] @n.xotac.xm12.nsg13_hv_nmos[vdss]
dc vcmc 0 2 2m
let ids = @n.xotac.xm12.nsg13_hv_nmos[ids]
let sat = v(xotac.foldp) - @n.xotac.xm12.nsg13_hv_nmos[vdss]
let cut_a = 0.1*op1.@n.xotaa.xm12.nsg13_hv_nmos[ids]
let cut_b = 0.1*op1.@n.xotab.xm12.nsg13_hv_nmos[ids]
let cmc_cut_a = -1
let cmc_cut_b = -1
let cmc_sat = -1
meas dc cmc_cut_a when ids=$&cut_a rise=1
meas dc cmc_cut_b when ids=$&cut_b rise=1
meas dc cmc_sat when sat=0 fall=1
if cmc_cut_a < 0 or cmc_cut_b < 0 or cmc_sat < 0
  echo cmc range end not found, no figures
  quit 1
end
let cmc_v = op1.v(acmc)
let low_a = cmc_v - cmc_cut_a
let low_b = op1.v(bcmc) - cmc_cut_b
let high_a = cmc_sat - cmc_v
let high_b = cmc_sat - op1.v(bcmc)
let cmc_low_margin_mv = 1000*(low_a + low_b - abs(low_a - low_b))/2
let cmc_high_margin_mv = 1000*(high_a + high_b - abs(high_a - high_b))/2
print cmc_v cmc_low_margin_mv cmc_high_margin_mv
.endc
.end
