{# =============================================================================
    loopgain.sp.j2  op-amp loop gain bench by a Tian probe
    ============================================================================= -#}
loopgain  op-amp loop gain at unity feedback by a Tian probe
* {{ header }}

* supplies and bias
Vdd vdd 0 {vdd}
Vref ref 0 {{ bias.vref_v }}
Vch0 ch0 0 0
Vch1 ch1 0 {vdd}

* PTAT bias current, one source per op-amp
Biba vdd iba I = {{ bias.ibias_ua }}u*(temper+273.15)/({{ bias.ibias_tnom }}+273.15)
Bibb vdd ibb I = {{ bias.ibias_ua }}u*(temper+273.15)/({{ bias.ibias_tnom }}+273.15)

* chopper held at 0 (a) and at 1 (b), unity feedback through the probe
Xa ref fba outa iba ch0 vdd 0 gmci_opamp
Vpra fba outa dc 0 ac 1
Ipra 0 outa dc 0 ac 0
Cla outa 0 0.5p

Xb ref fbb outb ibb ch1 vdd 0 gmci_opamp
Vprb fbb outb dc 0 ac 1
Iprb 0 outb dc 0 ac 0
Clb outb 0 0.5p

.control
* voltage injection
ac dec 40 0.1 1g
let tva = -v(outa)/v(fba)
let tvb = -v(outb)/v(fbb)

* current injection
alter vpra acmag=0
alter vprb acmag=0
alter ipra acmag=1
alter iprb acmag=1
ac dec 40 0.1 1g
let ia = i(vpra)
let ib = i(vprb)

* loop gain, T = (Tv Ti - 1)/(Tv + Ti + 2) with Ti = -(1 + i)/i, cleared of 1/i
* so that a probe into an ideal gate (i = 0) gives T = Tv
let ta = (ac1.tva*(1 + ia) + ia)/(1 - ia*(1 + ac1.tva))
let tb = (ac1.tvb*(1 + ib) + ib)/(1 - ib*(1 + ac1.tvb))
let tadb = db(ta)
let tbdb = db(tb)
let taph = 180 + 180/pi*cph(ta)
let tbph = 180 + 180/pi*cph(tb)

meas ac dc_gain_db find tadb at=0.1
meas ac unity_gain_hz when tadb=0
meas ac phase_margin_deg find taph when tadb=0
meas ac dc_gain_db find tbdb at=0.1
meas ac unity_gain_hz when tbdb=0
meas ac phase_margin_deg find tbph when tbdb=0
.endc

.end
