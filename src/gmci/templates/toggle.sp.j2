{# =============================================================================
    toggle.sp.j2  chopper toggle charge and settling in hold
    ============================================================================= -#}
{%- import "guard.j2" as guard %}
{%- set c2_pf      = 0.45 %}
{%- set step_ns    = 5 %}
{%- set first_us   = 30 %}
{%- set cycle_us   = 50 %}
{%- set pairs      = 2 %}
{%- set window_us  = 10 %}
{%- set band_v     = 1e-4 %}
{%- set per_us     = (1000 // step_ns) %}
{%- set stop_us    = first_us + (2 * pairs - 1) * cycle_us + 41 -%}
toggle  chopper toggle charge and glitch settling of the op-amp integrator in hold
* {{ header }}

* supplies and bias
Vdd vdd 0 {vdd}
Vref ref 0 {{ bias.vref_v }}
Bib vdd ib I = {{ bias.ibias_ua }}u*(temper+273.15)/({{ bias.ibias_tnom }}+273.15)

* integrator holding its level, C2 from vm to out
Xdut ref vm out ib ch vdd 0 gmci_opamp
C2 vm out {{ c2_pf }}p
Cl out 0 0.5p

* reset of C2 by a switch like S4, opened at 2 us
Vrst rsts 0 pulse({vdd} 0 2u 1n 1n 1 2)
Rrst rsts rst 1k
Xs4 out rst vm 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* chopper clock through a driver's 1 kohm, one toggle per cycle, rising first
Vch chs 0 pulse(0 {vdd} {{ first_us }}u 1n 1n {{ cycle_us * 1000 - 1 }}n {{ 2 * cycle_us }}u)
Rch chs ch 1k

* gmin is lowered because the default of 1e-12 drains the floating node vm.
.option gmin=1e-15 reltol=1e-5 vntol=1e-9 abstol=1e-15

.control
{{- guard.start() }}
tran {{ step_ns }}n {{ stop_us }}u 0 50n
{{- guard.check("xdut.yz") }}
linearize

* ngspice clamps an index past the end, so a short run must stop here
if length(time) lt {{ stop_us * per_us + 1 }}
  echo "error: the transient ended before {{ stop_us }} us"
  quit 1
end

* Settled levels are taken 21 and 1 us before an edge and 20 and 40 us after
* it, and each pair is extended to the edge as a line, so a steady leakage
* ramp of the hold is not counted as a step.
let hold = v(out) - v(vm)
let sample = vector({{ window_us * per_us + 1 }})
let charge_rise = vector({{ pairs }})
let charge_fall = vector({{ pairs }})
let settle_rise = vector({{ pairs }})
let settle_fall = vector({{ pairs }})

let pair = 0
while pair < {{ pairs }}
  let side = 0
  while side < 2
    let edge = {{ first_us * per_us }} + (2*pair + side)*{{ cycle_us * per_us }}

    * charge into vm, Q = -C2 (change of v(out) - v(vm)), in fC
    let early = hold[edge - {{ 21 * per_us }}]
    let late = hold[edge - {{ per_us }}]
    let before = late + (late - early)/20
    let first = hold[edge + {{ 20 * per_us }}]
    let last = hold[edge + {{ 40 * per_us }}]
    let after = 2*first - last
    let charge = -{{ c2_pf * 1000 }}*(after - before)

    * last sample outside the band, interpolated, or the whole window
    let out_first = v(out)[edge + {{ 20 * per_us }}]
    let out_last = v(out)[edge + {{ 40 * per_us }}]
    let final = out_first + (out_last - out_first)*(sample - {{ 20 * per_us }})/{{ 20 * per_us }}
    let deviation = abs(v(out)[edge, edge + {{ window_us * per_us }}] - final)
    let outside = deviation ge {{ band_v }}
    let index = vecmax(outside*sample)
    let crossed = vecmax(outside)
    if index ge {{ window_us * per_us }}
      let settle = {{ window_us }}
    else
      if crossed eq 0
        let settle = 0
      else
        let above = deviation[index] - {{ band_v }}
        let below = {{ band_v }} - deviation[index + 1]
        let settle = {{ step_ns / 1000 }}*(index + above/(above + below))
      end
    end

    if side eq 0
      let charge_rise[pair] = charge
      let settle_rise[pair] = settle
      echo "rising toggle $&pair: $&charge fC, settled after $&settle us"
    else
      let charge_fall[pair] = charge
      let settle_fall[pair] = settle
      echo "falling toggle $&pair: $&charge fC, settled after $&settle us"
    end
    let side = side + 1
  end
  let pair = pair + 1
end

* per edge direction, mean charge and longest settling
let charge_rise_fc = mean(charge_rise)
let charge_fall_fc = mean(charge_fall)
let charge_pair_fc = charge_rise_fc + charge_fall_fc
let settle_rise_us = vecmax(settle_rise)
let settle_fall_us = vecmax(settle_fall)
echo "charge_rise_fc = $&charge_rise_fc"
echo "charge_fall_fc = $&charge_fall_fc"
echo "charge_pair_fc = $&charge_pair_fc"
echo "settle_rise_us = $&settle_rise_us"
echo "settle_fall_us = $&settle_fall_us"
{{- guard.report() }}
.endc

.end
