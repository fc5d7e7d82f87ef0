Common-mode loop of OTA1, CMFB in hold, in the p2 and p1 networks
* Both networks run side by side, each with its own bias, OTA and CMFB, and are probed at once.

* KLU: at ss_cold the default sparse solver met NaN from the transistor model on every Newton path to
* the operating point (gmin and source stepping failed, and the transient op stopped short of the 100M
* holders' time constant). KLU reaches it, and where both solve they print the same pm_deg.
.options klu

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
vinsrc insrc 0 {vref/2}
rinp insrc vinp 1k
rinn insrc vinn 1k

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

.subckt cu16 a b
x1 a b cu4
x2 a b cu4
x3 a b cu4
x4 a b cu4
.ends

* p2 network: Cs1 to the summing node, integ2 sampling switch open
xbiasa lp vref vdd 0 avbp1 avbp2 avbpc avbnc avbn avcmo avcmi arst arstb bias
xotaa asp asn aop aon acmc avbp1 avbpc avbnc avbn vdd 0 ota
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

xcia asp axn cu16
xcib asn axp cu16
rcip asp acip 100Meg ac=1T
bcip axn acip v = v(avcmo) - v(avcmi)
rcin asn acin 100Meg ac=1T
bcin axp acin v = v(avcmo) - v(avcmi)

xcsap atp abp cu4
xcsan atn abn cu4
xsw1 atp vref hi lo vdd 0 tgate
xsw2 atn 0 hi lo vdd 0 tgate
xsw3 abp asp hi lo vdd 0 tgate
xsw4 abn asn hi lo vdd 0 tgate
xsw5 atp vinp lo hi vdd 0 tgate
xsw6 atn vinn lo hi vdd 0 tgate
xsw7 abp avcmi lo hi vdd 0 tgate
xsw8 abn avcmi lo hi vdd 0 tgate
* wiring of the drawn integ1, as its extraction gives it (158 and 183 fF at most, rounded up)
xcpa asp 0 cparasitic c=160f
xcpb asn 0 cparasitic c=160f
xcoa axp 0 cparasitic c=185f
xcob axn 0 cparasitic c=185f
* power-up reset switches, open
xrsap asp avcmi lo hi vdd 0 tgate
xrsan asn avcmi lo hi vdd 0 tgate
xroap axp avcmo lo hi vdd 0 tgate
xroan axn avcmo lo hi vdd 0 tgate

xsw9 axp a2tp lo hi vdd 0 tgate
xsw10 axn a2tn lo hi vdd 0 tgate
xcs2p a2tp a2bp cu2
xcs2n a2tn a2bn cu2
xsw11 a2tp avcmo hi lo vdd 0 tgate
xsw12 a2tn avcmo hi lo vdd 0 tgate
xsw13 a2bp avcmi hi lo vdd 0 tgate
xsw14 a2bn avcmi hi lo vdd 0 tgate

* p1 network: Cs1 samples the input, Cs2 samples the output
xbiasb lp vref vdd 0 bvbp1 bvbp2 bvbpc bvbnc bvbn bvcmo bvcmi brst brstb bias
xotab bsp bsn bop bon bcmc bvbp1 bvbpc bvbnc bvbn vdd 0 ota
vinjbp bop bxp dc 0 ac 0
vinjbn bon bxn dc 0 ac 0
iinjbp 0 bop dc 0 ac 0
iinjbn 0 bon dc 0 ac 0
xcmfbb bxp bxn bcmc bvcmo bvbn hi lo lo hi vdd 0 cmfb
rshbp bxp bshp 100Meg ac=1T
bshbp bshp bcmc v = v(bvcmo) - v(bvbn)
rshbn bxn bshn 100Meg ac=1T
bshbn bshn bcmc v = v(bvcmo) - v(bvbn)

xcib1 bsp bxn cu16
xcib2 bsn bxp cu16
rcibp bsp bcip 100Meg ac=1T
bcibp bxn bcip v = v(bvcmo) - v(bvcmi)
rcibn bsn bcin 100Meg ac=1T
bcibn bxp bcin v = v(bvcmo) - v(bvcmi)

xcsbp btp bbp cu4
xcsbn btn bbn cu4
xsw21 btp vref lo hi vdd 0 tgate
xsw22 btn 0 lo hi vdd 0 tgate
xsw23 bbp bsp lo hi vdd 0 tgate
xsw24 bbn bsn lo hi vdd 0 tgate
xsw25 btp vinp hi lo vdd 0 tgate
xsw26 btn vinn hi lo vdd 0 tgate
xsw27 bbp bvcmi hi lo vdd 0 tgate
xsw28 bbn bvcmi hi lo vdd 0 tgate
xcpbp bsp 0 cparasitic c=160f
xcpbn bsn 0 cparasitic c=160f
xcobp bxp 0 cparasitic c=185f
xcobn bxn 0 cparasitic c=185f
* power-up reset switches, open
xrsbp bsp bvcmi lo hi vdd 0 tgate
xrsbn bsn bvcmi lo hi vdd 0 tgate
xrobp bxp bvcmo lo hi vdd 0 tgate
xrobn bxn bvcmo lo hi vdd 0 tgate

xsw29 bxp b2tp hi lo vdd 0 tgate
xsw30 bxn b2tn hi lo vdd 0 tgate
xcs2bp b2tp b2bp cu2
xcs2bn b2tn b2bn cu2
xsw31 b2tp bvcmo lo hi vdd 0 tgate
xsw32 b2tn bvcmo lo hi vdd 0 tgate
xsw33 b2bp bvcmi hi lo vdd 0 tgate
xsw34 b2bn bvcmi hi lo vdd 0 tgate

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
.endc
.end
