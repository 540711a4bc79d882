{#- =============================================================================
    startup.sp.j2  pixel bias start-up after supply ramps and a dip
    ============================================================================= -#}
{%- import "guard.j2" as guard %}
{%- set band       = 0.05 %}
{%- set ramp_us    = 10 %}
{%- set slow_us    = 10000 %}
{%- set window_us  = 200 %}
{%- set dip_v      = 0.3 %}
{%- set steady_us  = 20 %}
{%- set fall_us    = 1 %}
{%- set low_us     = 20 %}
{%- set back_us    = steady_us + fall_us + low_us + ramp_us %}
{%- macro settle(name, settled_us, stop_us) %}
let idd = i(vidd)
let outside = abs(idd - op1.reference) gt {{ band }}*abs(op1.reference)
let last_out = outside[length(outside) - 1]
let {{ name }} = 1e6*vecmax(time*outside){% if settled_us %} - {{ settled_us }}{% endif %}
if {{ name }} < 0
  let {{ name }} = 0
end
if last_out > 0
  let {{ name }} = {{ stop_us }}
end
echo "startup_{{ name }}_us = $&{{ name }}"
{%- endmacro -%}
startup  pixel bias start-up after 10 us and 10 ms supply ramps and a brown-out
* {{ header }}

* supply events, shaped by the parameters (brown-out first, from a running bias)
.param start=1 dip=1 t1={{ steady_us }}u t2={{ steady_us + fall_us }}u t3={{ steady_us + fall_us + low_us }}u t4={{ back_us }}u
Vsup vdd 0 pwl(0 {start*vdd} {t1} {vdd} {t2} {vdd - dip*(vdd - {{ dip_v }})} {t3} {vdd - dip*(vdd - {{ dip_v }})} {t4} {vdd})
Vidd vdd vpix 0

* reset phase: S1, S2 and S4 closed, S3 open, chopper static. In hold the
* virtual ground floats, and the op-amp's current wanders with it.
Rphi1 vdd phi1 1k
Rphi2 vdd phi2 1k
Vlow low 0 0
Rphi4 vdd phi4 1k
Rphi3 low phi3 1k
Rphich low phich 1k

* reference and detector
Vref vref 0 {{ bias.vref_v }}
Vsub vsub 0 {{ bias.vref_v + case.bias_v }}
Rd in vsub {{ case.rd_gohm }}g
Cdet in 0 {{ case.cdet_pf }}p
Cload out 0 0.5p

Xdut in out vref phi1 phi2 phi3 phi4 phich vpix 0 gmci_pixel

* forced start: the operating point begins with the PTAT's sources conducting
.nodeset v(xdut.xptat.pg)=0.8

* reltol is tightened because at ff, 1.98 V and -40 C one trap step at the
* default threw yz to 532 V, where the xhigh_po body resistance turns negative.
.option gmin=1e-15 reltol=1e-4

.control
{{- guard.start() }}
op
let reference = i(vidd)
let reference_ua = 1e6*reference
echo "startup_reference_ua = $&reference_ua"

* brown-out: VDD at {{ dip_v }} V for {{ low_us }} us, back in {{ ramp_us }} us, timed from its return
tran 20n {{ back_us + window_us }}u 0 0.2u
{{- guard.check("xdut.xop.yz") }}
{{- settle("brownout", back_us, back_us + window_us) }}

* {{ ramp_us }} us ramp from 0, timed from the start of the ramp
alterparam start=0
alterparam dip=0
alterparam t1={{ ramp_us }}u
alterparam t2={{ ramp_us + 1 }}u
alterparam t3={{ ramp_us + 2 }}u
alterparam t4={{ ramp_us + 3 }}u
reset
tran 20n {{ ramp_us + window_us }}u 0 0.2u
{{- guard.check("xdut.xop.yz") }}
{{- settle("fast", 0, ramp_us + window_us) }}

* {{ slow_us // 1000 }} ms ramp from 0, timed from VDD reaching its final value
alterparam t1={{ slow_us }}u
alterparam t2={{ slow_us + 1 }}u
alterparam t3={{ slow_us + 2 }}u
alterparam t4={{ slow_us + 3 }}u
reset
tran 100n {{ slow_us + window_us }}u 0 1u
{{- guard.check("xdut.xop.yz") }}
{{- settle("slow", slow_us, slow_us + window_us) }}

let worst = tran1.brownout
if tran2.fast > worst
  let worst = tran2.fast
end
if tran3.slow > worst
  let worst = tran3.slow
end
echo "startup_us = $&worst"
{{- guard.report() }}
.endc

.end
