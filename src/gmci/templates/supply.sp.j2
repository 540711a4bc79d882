{# =============================================================================
    supply.sp.j2  mean vdd current over one period of a PSI sweep
    ============================================================================= -#}
{%- import "guard.j2" as guard %}
{%- set reset_us   = 10 %}
{%- set gap_us     = 0.2 %}
{%- set edge_us    = 0.01 %}
{%- set step_us    = 0.5 %}
{%- set period_us  = 1000 / case.f_khz %}
{%- set add_us     = case.tau1_us %}
{%- set dump_us    = case.tau1_us + case.tau2_us %}
{%- set clear_us   = case.tau1_us + case.tau2_us + case.tau3_us %}
{%- set start_us   = reset_us + gap_us %}
{%- set middle_us  = start_us + case.m * period_us / 2 %}
{%- set from_us    = middle_us - period_us / 2 %}
{%- set to_us      = middle_us + period_us / 2 %}
{%- set cycles     = (case.m / 2 + 1) | int %}
{%- set shortest   = [case.tau1_us, case.tau2_us, case.tau3_us, case.tau4_us] | min %}
{%- macro time(t) %}{{ "%.4f" | format(t) }}u{% endmacro %}
{%- macro edge(t, before, after) %}
+ {{ time(t) }} {{ before }} {{ time(t + edge_us) }} {{ after }}
{%- endmacro -%}
supply  mean vdd current of the pixel over one period in the middle of a PSI sweep
* {{ header }}

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref 0 {{ bias.vref_v }}
Vsub vsub 0 {{ "%.6g" | format(bias.vref_v + case.bias_v) }}

* detector, background and the sweep A signal into node in
Rd in vsub {{ case.rd_gohm }}g
Cdet in vsub {{ case.cdet_pf }}p
Ibg vsub in {{ case.background_na }}n
Isig vsub in pwl(0 0
{%- for k in range(cycles) %}
{%- set c = start_us + k * period_us %}
{{- edge(c, 0, case.signal_pa ~ "p") }}
{{- edge(c + add_us, case.signal_pa ~ "p", 0) }}
{%- endfor %}
+ )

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
.option gmin=1e-15

.control
{{- guard.start() }}
{%- if shortest < 4 * gap_us %}
echo "error: a phase of {{ shortest }} us is too short for the {{ gap_us }} us gaps between clock edges"
quit 1
{%- endif %}
tran 10n {{ time(to_us) }} 0 {{ step_us }}u
{{- guard.check("xdut.xop.yz") }}
meas tran vdd_current avg i(Vdd) from={{ time(from_us) }} to={{ time(to_us) }}
let idd_ua = -1e6*vdd_current
echo "idd_ua = $&idd_ua"
{{- guard.report() }}
.endc

.end
