{# =============================================================================
    psi.sp.j2  background rejection and error of PSI sweeps
    ============================================================================= -#}
{%- import "guard.j2" as guard %}
{%- set reset_us   = 10 %}
{%- set gap_us     = 0.2 %}
{%- set edge_us    = 0.01 %}
{%- set floor_v    = 1e-4 %}
{%- set tolerance  = 20 %}
{%- set margin_v   = 0.15 %}
{%- set bg_limit   = 1 %}
{%- set charge     = 1.602176634e-19 %}
{%- set period_us  = 1000 / case.f_khz %}
{%- set step_us    = period_us / 100 %}
{%- set add_us     = case.tau1_us %}
{%- set dump_us    = case.tau1_us + case.tau2_us %}
{%- set clear_us   = case.tau1_us + case.tau2_us + case.tau3_us %}
{%- set start_us   = reset_us + gap_us %}
{%- set stop_us    = start_us + case.m * period_us %}
{%- set shortest   = [case.tau1_us, case.tau2_us, case.tau3_us, case.tau4_us] | min %}
{%- set signal_a   = case.signal_pa * 1e-12 %}
{%- set background = case.background_na * 1e-9 %}
{%- set signal_e   = (signal_a * case.tau1_us * 1e-6 * case.m / charge) | abs %}
{%- set background_e = (background * (case.tau1_us + case.tau3_us) * 1e-6 * case.m / charge) | abs %}
{%- set nominal_v  = predicted.psi_differential_mv * 1e-3 %}
{%- macro time(t) %}{{ "%.4f" | format(t) }}u{% endmacro %}
{%- macro edge(t, before, after) %}
+ {{ time(t) }} {{ before }} {{ time(t + edge_us) }} {{ after }}
{%- endmacro %}
{%- macro pulses(from_us, to_us, level) %}
{%- for k in range(case.m) %}
{%- set c = start_us + k * period_us %}
{{- edge(c + from_us, 0, level) }}
{{- edge(c + to_us, level, 0) }}
{%- endfor %}
{%- endmacro %}
{%- macro drops() %}
{%- set last = start_us + (case.m - 1) * period_us %}

* what the background leaves across S2 at the end of tau1 and across S1 at
* the ends of tau2 and tau4, in the last cycle
meas tran n3_tau1 find v(xdut.n3) at={{ time(last + add_us) }}
meas tran in_tau2 find v(in) at={{ time(last + dump_us) }}
meas tran in_tau4 find v(in) at={{ time(stop_us) }}
meas tran vref_level find v(vref) at={{ time(stop_us) }}
let n3_tau1_drop_uv = 1e6*(n3_tau1 - vref_level)
let in_tau2_drop_uv = 1e6*(in_tau2 - vref_level)
let in_tau4_drop_uv = 1e6*(in_tau4 - vref_level)
echo "n3_tau1_drop_uv = $&n3_tau1_drop_uv"
echo "in_tau2_drop_uv = $&in_tau2_drop_uv"
echo "in_tau4_drop_uv = $&in_tau4_drop_uv"
{%- endmacro %}
{%- macro sweep(name, on_a, on_b, on_bg) %}
alterparam on_a={{ on_a }}
alterparam on_b={{ on_b }}
alterparam on_bg={{ on_bg }}
reset
tran 10n {{ time(stop_us) }} 0 {{ time(step_us) }}
meas tran {{ name }} find v(out) at={{ time(stop_us) }}
meas tran {{ name }}_low min v(out) from={{ time(start_us) }} to={{ time(stop_us) }}
meas tran {{ name }}_high max v(out) from={{ time(start_us) }} to={{ time(stop_us) }}
{{- guard.check("xdut.xop.yz") }}
{%- endmacro -%}
psi  rejection of a background by the pixel in PSI sweeps A and B
* {{ header }}

* sweep selection: signal in tau1 (A) or tau3 (B), background on or off
.param on_a=1 on_b=0 on_bg=1
.param signal={{ "%.6g" | format(signal_a) }} background={{ "%.6g" | format(background) }}

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref 0 {{ bias.vref_v }}
Vsub vsub 0 {{ "%.6g" | format(bias.vref_v + case.bias_v) }}

* detector, background and square signal into node in
Rd in vsub {{ case.rd_gohm }}g
Cdet in vsub {{ case.cdet_pf }}p
Ibg vsub in {on_bg*background}
Isiga vsub in pwl(0 0
{{- pulses(0, add_us, "{on_a*signal}") }}
+ )
Isigb vsub in pwl(0 0
{{- pulses(dump_us, clear_us, "{on_b*signal}") }}
+ )

* pixel and column load
Xdut in out vref phi1 phi2 phi3 phi4 phich vdd 0 gmci_pixel
Cl out 0 0.5p

* Clocks through a driver's 1 kohm. Every switch that opens does so at the
* phase edge and every switch that closes {{ (gap_us * 1000) | round | int }} ns later.
Vphi1 phi1s 0 pwl(0 {vdd}
{%- for k in range(case.m) %}
{%- set c = start_us + k * period_us %}
{{- edge(c, "{vdd}", 0) }}
{{- edge(c + add_us + gap_us, 0, "{vdd}") }}
{{- edge(c + dump_us, "{vdd}", 0) }}
{{- edge(c + clear_us + gap_us, 0, "{vdd}") }}
{%- endfor %}
+ )
Vphi2 phi2s 0 pwl(0 {vdd}
{%- for k in range(case.m) %}
{%- set c = start_us + k * period_us %}
{{- edge(c + add_us, "{vdd}", 0) }}
{{- edge(c + clear_us + gap_us, 0, "{vdd}") }}
{%- endfor %}
+ )
Vphi3 phi3s 0 pwl(0 0
{%- for k in range(case.m) %}
{%- set c = start_us + k * period_us %}
{{- edge(c + add_us + gap_us, 0, "{vdd}") }}
{{- edge(c + clear_us, "{vdd}", 0) }}
{%- endfor %}
+ )
Vphi4 phi4s 0 pwl(0 {vdd}
{{- edge(reset_us, "{vdd}", 0) }}
+ )
Vphich phichs 0 pwl(0 0
{%- for k in range(case.m) %}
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
* chgtol and trtol are tightened because the background error compares two
* differential outputs that differ by well under a millivolt, while the
* default chgtol of 1e-14 C is 17 mV on C2. With the defaults it read 0.49%
* at ss, 1.62 V and -40 C, and with chgtol alone 0.33% at ff, 1.98 V and
* -40 C, where ten times tighter settings read under 0.02%.
.option gmin=1e-15 reltol=1e-4 chgtol=1e-17 trtol=1

.control
{{- guard.start() }}
{%- if shortest < 4 * gap_us %}
echo "error: a phase of {{ shortest }} us is too short for the {{ gap_us }} us gaps between clock edges"
quit 1
{%- endif %}
{%- if signal_e == 0 or background_e == 0 %}
echo "error: the case needs both a signal and a background to measure the rejection"
quit 1
{%- endif %}
{%- if nominal_v == 0 %}
echo "error: the sizing predicts no differential signal to judge a sample against"
quit 1
{%- endif %}
{%- if case.m % 2 %}
echo "error: the chopper needs an even count of cycles, not {{ case.m }}"
quit 1
{%- endif %}

* sweeps, each read at the end of tau4 of its last cycle
{{- sweep("va_bg", 1, 0, 1) }}
{{- drops() }}
{{- sweep("vb_bg", 0, 1, 1) }}
{{- sweep("va_sig", 1, 0, 0) }}
{{- sweep("vb_sig", 0, 1, 0) }}

* outputs of the four sweeps
let va_bg = tran1.va_bg
let vb_bg = tran2.vb_bg
let va_sig = tran3.va_sig
let vb_sig = tran4.vb_sig
let lows = vector(4)
let highs = vector(4)
let lows[0] = tran1.va_bg_low
let lows[1] = tran2.vb_bg_low
let lows[2] = tran3.va_sig_low
let lows[3] = tran4.vb_sig_low
let highs[0] = tran1.va_bg_high
let highs[1] = tran2.vb_bg_high
let highs[2] = tran3.va_sig_high
let highs[3] = tran4.vb_sig_high
let out_min_v = vecmin(lows)
let out_max_v = vecmax(highs)
let supply_v = v(vdd)[0]

* Electrons of one sweep: the signal in the add windows of sweep A, the
* background in tau1 and tau3.
let signal_e = {{ "%.6g" | format(signal_e) }}
let background_e = {{ "%.6g" | format(background_e) }}

* differential and common-mode figures
let diff_sig = va_sig - vb_sig
let diff_bg = va_bg - vb_bg
let cm_change = (va_bg + vb_bg)/2 - (va_sig + vb_sig)/2
let at_floor = abs(cm_change) lt {{ floor_v }}
let cm_used = at_floor*{{ floor_v }} + (1 - at_floor)*abs(cm_change)
let gain_s = abs(diff_sig)/signal_e
let gain_b = cm_used/background_e

* A stopped integrator reads a gain of zero, which the log cannot take, so
* the gain is held at 1e-30 V per electron and the rejection reads -300 dB.
let gain_held = gain_s lt 1e-30
let gain_s = gain_held*1e-30 + (1 - gain_held)*gain_s
let rejection = 20*log10(gain_s/gain_b)
let bg_change = abs(diff_bg - diff_sig)
let sig_held = abs(diff_sig) lt 1e-12
let bg_error_pct = 100*bg_change/(sig_held*1e-12 + (1 - sig_held)*abs(diff_sig))

* A sample is refused when its signal leaves the sizing's prediction by more
* than the tolerance, when the background moves its differential output by
* more than the row allows, or when a sweep leaves the output range. The
* tolerance holds the MiM corners, which move C2 by 11% either way and the
* signal by -9 to +15% on the schematic.
let off_nominal_pct = 100*(diff_sig - ({{ "%.6g" | format(nominal_v) }}))/abs({{ "%.6g" | format(nominal_v) }})
let refused_off_nominal = abs(off_nominal_pct) gt {{ tolerance }}
let refused_background = bg_error_pct gt {{ bg_limit }}
let refused_range = ((out_min_v lt {{ margin_v }}) + (out_max_v gt (supply_v - {{ margin_v }}))) gt 0
let refused = (refused_off_nominal + refused_background + refused_range) gt 0
let rejection_db = (1 - refused)*rejection
let diff_sig_mv = 1e3*diff_sig
let gain_uv_per_e = 1e6*gain_s
let cm_change_uv = 1e6*cm_change

echo "rejection_db = $&rejection_db"
echo "rejection_measured_db = $&rejection"
echo "rejection_at_floor = $&at_floor"
echo "bg_error_pct = $&bg_error_pct"
echo "diff_sig_mv = $&diff_sig_mv"
echo "gain_uv_per_e = $&gain_uv_per_e"
echo "cm_change_uv = $&cm_change_uv"
echo "out_min_v = $&out_min_v"
echo "out_max_v = $&out_max_v"
echo "off_nominal_pct = $&off_nominal_pct"
echo "nominal_tolerance_pct = {{ tolerance }}"
echo "refused_off_nominal = $&refused_off_nominal"
echo "refused_background = $&refused_background"
echo "refused_range = $&refused_range"
{{- guard.report() }}
.endc

.end
