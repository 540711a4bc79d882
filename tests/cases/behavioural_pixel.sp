behavioural_pixel  ideal switches and a single-pole op-amp in the PSI sweeps
* Behavioural test deck of the gmci project, run by tests/test_cycles.py as a
* second simulation of src/gmci/cycles.py. It has the clocks, sources and
* rejection formula of benches/psi.sp for the reference case, and no models.

* op-amp, switches and capacitors, which the test replaces
.param a0_db=70 gbw=100e6 ron=100
.param c1=1.973e-12 c2=0.588e-12 cdet=0.2e-12 cp=60e-15
.param a0={pow(10, a0_db/20)}

* sweep selection: signal in tau1 (A) or tau3 (B), background on or off
.param on_a=1 on_b=0 on_bg=1
.param signal=2e-11 background=1e-09

* reference and detector bias
Vref vref 0 0.68
Vsub vsub 0 0.78

* detector, background and square signal into node in
Rd in vsub 1g
Cdet in vsub {cdet}
Cp in 0 {cp}
Ibg vsub in {on_bg*background}
Isiga vsub in pulse(0 {on_a*signal} 10.2u 10n 10n 22.49u 50u)
Isigb vsub in pulse(0 {on_b*signal} 35.2u 10n 10n 22.49u 50u)

* switches and capacitors
S1 in vref phi1 0 switch
S2 n3 vref phi2 0 switch
S3 n3 vm phi3 0 switch
S4 out vm phi4 0 switch
C1 in n3 {c1}
C2 vm out {c2}
.model switch sw vt=0.5 vh=0 ron={ron} roff=1e15

* Single-pole op-amp: a0 ohm on 1 S gives the gain, and 1/(2 pi gbw) farad
* puts the pole at gbw/a0.
Gop vref x vref vm 1
Rop x vref {a0}
Cop x vref {1/(6.283185307*gbw)}
Eop out 0 x 0 1

* Clocks of benches/psi.sp with 10 ns edges: reset with S1, S2 and S4 until
* 10 us, S1 off at 10.2 us, then tau1 (S2), gap, tau2 (S1, S3), tau3 (S3),
* gap, tau4 (S1, S2) in each 50 us cycle.
Vphi1r phi1r 0 pwl(0 1 10.2u 1 10.21u 0)
Vphi1c phi1c 0 pulse(0 1 32.9u 10n 10n 2.29u 25u)
Vphi2r phi2r 0 pwl(0 1 32.7u 1 32.71u 0)
Vphi2c phi2c 0 pulse(0 1 57.9u 10n 10n 24.79u 50u)
Vphi3 phi3 0 pulse(0 1 32.9u 10n 10n 24.79u 50u)
Vphi4 phi4 0 pwl(0 1 10u 1 10.01u 0)
Bphi1 phi1 0 v=v(phi1r)+v(phi1c)
Bphi2 phi2 0 v=v(phi2r)+v(phi2c)

* gmin is lowered because the default drains the floating node vm, and
* reltol, chgtol and trtol are those of benches/psi.sp: with the defaults the
* run at 57.6 kohm read its rejection 2 dB high.
.option gmin=1e-15 reltol=1e-4 chgtol=1e-17 trtol=1

.control

* sweeps, each read at the end of tau4 of its last cycle
alterparam on_a=1
alterparam on_b=0
alterparam on_bg=1
reset
tran 10n 3210.2u 0 0.5u
meas tran va_bg find v(out) at=3210.2u
alterparam on_a=0
alterparam on_b=1
alterparam on_bg=1
reset
tran 10n 3210.2u 0 0.5u
meas tran vb_bg find v(out) at=3210.2u
alterparam on_a=1
alterparam on_b=0
alterparam on_bg=0
reset
tran 10n 3210.2u 0 0.5u
meas tran va_sig find v(out) at=3210.2u
alterparam on_a=0
alterparam on_b=1
alterparam on_bg=0
reset
tran 10n 3210.2u 0 0.5u
meas tran vb_sig find v(out) at=3210.2u

* electrons of one sweep, as in benches/psi.sp
let signal_e = 179755
let background_e = 1.79755e+07

* rejection of benches/psi.sp without its refusals
let diff_sig = tran3.va_sig - tran4.vb_sig
let cm_change = (tran1.va_bg + tran2.vb_bg)/2 - (tran3.va_sig + tran4.vb_sig)/2
let at_floor = abs(cm_change) lt 0.0001
let cm_used = at_floor*0.0001 + (1 - at_floor)*abs(cm_change)
let gain_s = abs(diff_sig)/signal_e
let gain_b = cm_used/background_e
let rejection_db = 20*log10(gain_s/gain_b)
let diff_sig_mv = 1e3*diff_sig
let cm_change_uv = 1e6*cm_change

echo "rejection_db = $&rejection_db"
echo "cm_change_uv = $&cm_change_uv"
echo "diff_sig_mv = $&diff_sig_mv"
.endc

.end
