@TITLE@
.include @HEADER@
.include @NETLIST@

* KLU breaks .noise
.options sparse

vdd vdd 0 {vdd}
vrefsrc refsrc 0 {vref}
rref refsrc vref 100 noisy=0
vlp lp 0 @LP_VOLTS@
vhi hi 0 {vdd}
vlo lo 0 0

.subckt unit a b
xc a b cap_cmim w=10u l=10u
.ends

* integrator in its integrating phase, without switches
* A fully-on switch can read negative noise in this kit, so the sampling capacitors return
* straight to VCMI and the CMFB holds with its p2 switches off.
xbias lp vref vdd 0 vbp1 vbp2 vbpc vbnc vbn vcmo vcmi rst rstb bias
xota ip in outp outn cmc @VBP@ vbpc vbnc vbn vdd 0 @OTA@
xcmfb outp outn cmc vcmo vbn hi lo lo hi vdd 0 cmfb
vnoise ip sp dc 0 ac 1
vquiet in sn dc 0

xcip sp outn unit m=@CI_UNITS@
xcin sn outp unit m=@CI_UNITS@
xcsp sp vcmi unit m=@CS_UNITS@
xcsn sn vcmi unit m=@CS_UNITS@
xcpp sp 0 cparasitic c=@CP@
xcpn sn 0 cparasitic c=@CP@

* stored charge of the floating capacitors, noiseless
rshp outp shp 100meg noisy=0
bshp shp cmc v = v(vcmo) - v(vbn)
rshn outn shn 100meg noisy=0
bshn shn cmc v = v(vcmo) - v(vbn)
rcip sp cip 100meg noisy=0
bcip outn cip v = v(vcmo) - v(vcmi)
rcin sn cin 100meg noisy=0
bcin outp cin v = v(vcmo) - v(vcmi)

.control
op
let vocm_err_mv = 1000*abs((v(outp) + v(outn))/2 - v(vcmo))
if vocm_err_mv > 10
  echo operating point off its common mode by $&vocm_err_mv mV
  quit 1
end
let gm = @@PAIR@[gm]
let sid = @@PAIR@[sid]
print vocm_err_mv gm sid

* One point a summary keeps each device's contribution, which gives the pair's gamma.
noise v(outp, outn) vnoise dec 20 1 100meg 1
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum onoise_spectrum onoise_@PAIR@_idid onoise_@PAIR@_ididedge
echo block done
.endc
.end
