{# =============================================================================
    harmonic.sp.j2  response to a sine at f against 2f
    ============================================================================= -#}
{%- import "guard.j2" as guard %}
{%- set cycles     = 16 %}
{%- set reset_us   = 10 %}
{%- set gap_us     = 0.2 %}
{%- set edge_us    = 0.01 %}
{%- set floor_v    = 1e-4 %}
{%- set period_us  = 1000 / case.f_khz %}
{%- set step_us    = period_us / 200 %}
{%- set add_us     = case.tau1_us %}
{%- set dump_us    = case.tau1_us + case.tau2_us %}
{%- set clear_us   = case.tau1_us + case.tau2_us + case.tau3_us %}
{%- set start_us   = reset_us + gap_us %}
{%- set stop_us    = start_us + cycles * period_us %}
{%- set shortest   = [case.tau1_us, case.tau2_us, case.tau3_us, case.tau4_us] | min %}
{%- set signal_a   = stimulus.amplitude_a %}
{%- set expected_v = stimulus.share * predicted.swing_v %}
{%- set f_hz       = case.f_khz * 1e3 %}
{%- macro time(t) %}{{ "%.4f" | format(t) }}u{% endmacro %}
{%- macro hz(f) %}{{ "%.6g" | format(f) }}{% endmacro %}
{%- macro edge(t, before, after) %}
+ {{ time(t) }} {{ before }} {{ time(t + edge_us) }} {{ after }}
{%- endmacro %}
{%- macro sweep(name, on_f, on_2f0, on_2f90) %}
alterparam on_f={{ on_f }}
alterparam on_2f0={{ on_2f0 }}
alterparam on_2f90={{ on_2f90 }}
reset
tran 10n {{ time(stop_us) }} 0 {{ time(step_us) }}
meas tran {{ name }} find v(out) at={{ time(stop_us) }}
{{- guard.check("xdut.xop.yz") }}
{%- endmacro -%}
harmonic  response of the pixel to a sine at f and at 2f in single sweeps
* {{ header }}

* Input selection: sine at f, at 2f in phase 0 or 90 degrees, or dark. The
* amplitude is set so that the f response is {{ (stimulus.share * 100) | round | int }}% of the predicted one-sided
* swing ({{ "%.4g" | format(expected_v * 1e3) }} mV), which puts the 100 uV floor more than 60 dB below it.
.param on_f=0 on_2f0=0 on_2f90=0
.param signal={{ "%.6g" | format(signal_a) }}

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref 0 {{ bias.vref_v }}
Vsub vsub 0 {{ "%.6g" | format(bias.vref_v + case.bias_v) }}

* detector and background
Rd in vsub {{ case.rd_gohm }}g
Cdet in vsub {{ case.cdet_pf }}p
Ibg vsub in {{ case.background_na }}n

* The sine rides on an offset of its own amplitude, so the input swings from
* zero to twice the signal and never reverses. Its phase counts from the start
* of the first tau1.
Isinef vsub in sin({on_f*signal} {on_f*signal} {{ hz(f_hz) }} {{ time(start_us) }} 0 0)
Isine2f0 vsub in sin({on_2f0*signal} {on_2f0*signal} {{ hz(2 * f_hz) }} {{ time(start_us) }} 0 0)
Isine2f90 vsub in sin({on_2f90*signal} {on_2f90*signal} {{ hz(2 * f_hz) }} {{ time(start_us) }} 0 90)

* pixel and column load
Xdut in out vref phi1 phi2 phi3 phi4 phich vdd 0 gmci_pixel
Cl out 0 0.5p

* Clocks through a driver's 1 kohm. Every switch that opens does so at the
* phase edge and every switch that closes {{ (gap_us * 1000) | round | int }} ns later.
Vphi1 phi1s 0 pwl(0 {vdd}
{%- for k in range(cycles) %}
{%- set c = start_us + k * period_us %}
{{- edge(c, "{vdd}", 0) }}
{{- edge(c + add_us + gap_us, 0, "{vdd}") }}
{{- edge(c + dump_us, "{vdd}", 0) }}
{{- edge(c + clear_us + gap_us, 0, "{vdd}") }}
{%- endfor %}
+ )
Vphi2 phi2s 0 pwl(0 {vdd}
{%- for k in range(cycles) %}
{%- set c = start_us + k * period_us %}
{{- edge(c + add_us, "{vdd}", 0) }}
{{- edge(c + clear_us + gap_us, 0, "{vdd}") }}
{%- endfor %}
+ )
Vphi3 phi3s 0 pwl(0 0
{%- for k in range(cycles) %}
{%- set c = start_us + k * period_us %}
{{- edge(c + add_us + gap_us, 0, "{vdd}") }}
{{- edge(c + clear_us, "{vdd}", 0) }}
{%- endfor %}
+ )
Vphi4 phi4s 0 pwl(0 {vdd}
{{- edge(reset_us, "{vdd}", 0) }}
+ )
Vphich phichs 0 pwl(0 0
{%- for k in range(cycles) %}
{%- set c = start_us + k * period_us %}
{%- set level = ["0", "{vdd}"] %}
{{- edge(c + clear_us + case.tau4_us / 2, level[k % 2], level[(k + 1) % 2]) }}
{%- endfor %}
+ )
Rphi1 phi1s phi1 1k
Rphi2 phi2s phi2 1k
Rphi3 phi3s phi3 1k
Rphi4 phi4s phi4 1k
Rphich phichs phich 1k

* gmin is lowered because the default of 1e-12 drains the floating node vm.
* reltol is tightened because at the default of 1e-3 the zigzag's truncation
* errors add up to about 1 mV over a sweep. The maximum step is tau / 200,
* because a 0.5 us step at ff, 1.98 V and -40 C read 2f responses that
* tighter settings did not. chgtol and trtol are tightened as in the psi
* bench, because the 2f responses are tens of microvolts on C2: with the
* default chgtol, 0.75 um switches read 49.0 dB at ff, 1.98 V and 125 C where
* ten times tighter settings read 63.4 dB.
.option gmin=1e-15 reltol=1e-4 chgtol=1e-17 trtol=1

.control
{{- guard.start() }}
{%- if shortest < 4 * gap_us %}
echo "error: a phase of {{ shortest }} us is too short for the {{ gap_us }} us gaps between clock edges"
quit 1
{%- endif %}
{%- if signal_a == 0 %}
echo "error: the sizing predicts no f response to set the sine's amplitude from"
quit 1
{%- endif %}

* sweeps, each read at the end of tau4 of its last cycle
{{- sweep("v_dark", 0, 0, 0) }}
{{- sweep("v_f", 1, 0, 0) }}
{{- sweep("v_2f0", 0, 1, 0) }}
{{- sweep("v_2f90", 0, 0, 1) }}

* responses over the dark sweep
let f_v = tran2.v_f - tran1.v_dark
let f2_0_v = tran3.v_2f0 - tran1.v_dark
let f2_90_v = tran4.v_2f90 - tran1.v_dark
let larger = abs(f2_0_v)
if abs(f2_90_v) gt larger
  let larger = abs(f2_90_v)
end
let at_floor = larger lt {{ floor_v }}
let larger = at_floor*{{ floor_v }} + (1 - at_floor)*larger

* A dead pixel reads no f response, which the log cannot take, so the
* response is held at 1 nV and the figure reads far below the row.
let held = abs(f_v) lt 1e-9
let rejection_2f_db = 20*log10((held*1e-9 + (1 - held)*abs(f_v))/larger)
let f_uv = 1e6*f_v
let f2_0_uv = 1e6*f2_0_v
let f2_90_uv = 1e6*f2_90_v

echo "rejection_2f_db = $&rejection_2f_db"
echo "rejection_2f_at_floor = $&at_floor"
echo "f_uv = $&f_uv"
echo "f2_0_uv = $&f2_0_uv"
echo "f2_90_uv = $&f2_90_uv"
echo "f_expected_uv = {{ "%.6g" | format(expected_v * 1e6) }}"
echo "amplitude_pa = {{ "%.6g" | format(signal_a * 1e12) }}"
{{- guard.report() }}
.endc

.end
