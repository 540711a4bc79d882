{#- =============================================================================
    ramp.sp.j2  CTIA ramps down and up from the reset level
    ============================================================================= -#}
{%- import "guard.j2" as guard %}
{%- set reset_us   = 10 %}
{%- set gap_us     = 0.2 %}
{%- set edge_us    = 0.01 %}
{%- set packet_fc  = 10 %}
{%- set packet_na  = 20 %}
{%- set packet_us  = packet_fc / packet_na %}
{%- set transfer_us = reset_us + gap_us %}
{%- set from_us    = transfer_us + 1 %}
{%- set packet_at_us = from_us + 1 %}
{%- set to_us      = from_us + 4 %}
{%- set ramp_na    = 10 %}
{%- set beyond_v   = 0.25 %}
{%- set highest_v  = 1.98 %}
{%- set mim_high   = 1.15 %}
{%- set most_steps = 400 %}
{%- set least_c2_fc = predicted.c2_pf * mim_high * 1000 / predicted.eta_low_mim %}
{%- set longest_fc = least_c2_fc * (highest_v - bias.vref_v + beyond_v) %}
{%- set on_us      = (longest_fc / ramp_na / most_steps * 100) | round(0, "ceil") / 100 %}
{%- set step_v     = ramp_na * on_us / least_c2_fc %}
{%- set steps_down = ((bias.vref_v + beyond_v) / step_v) | round(0, "ceil") | int %}
{%- set settle_us  = 0.6 %}
{%- set slope_us   = 0.05 %}
{%- set lead_us    = 0.05 %}
{%- set period_us  = on_us + settle_us %}
{%- set step_ns    = 100 %}
{%- set again_us   = to_us %}
{%- set open_us    = again_us + reset_us %}
{%- set ctia_us    = open_us + 2 * gap_us %}
{%- set first      = ((ctia_us + 1) / period_us) | round(0, "ceil") | int %}
{%- set start_us   = first * period_us %}
{%- set stop_us    = start_us + steps_down * period_us + lead_us / 2 %}
{%- macro time(t) %}{{ "%.4f" | format(t) }}u{% endmacro %}
{%- macro edge(t, before, after) %} {{ time(t) }} {{ before }} {{ time(t + edge_us) }} {{ after }}{% endmacro %}
{%- macro ramp_file(side) %}
setplot ${{ side }}
let vout_{{ side }} = v(out)[{{ first }}, {{ first }} + $steps_{{ side }}]
setplot new
let electrons = $eta_value*{{ ramp_na }}e-9*{{ on_us }}e-6*vector($steps_{{ side }} + 1)/1.602176634e-19
let vout = {${{ side }}}.vout_{{ side }}
wrdata ramp_{{ side }}.txt vout
{%- endmacro -%}
ramp  CTIA ramps of the pixel down and up from the reset level, with eta measured on the way
* {{ header }}

* supplies, and the vref pin through its meter
.param packet={{ packet_na }}n ramp={{ ramp_na }}n
Vdd vdd 0 {vdd}
Vref vrefs 0 {{ bias.vref_v }}
Vpin vref vrefs 0
Vsub vsub 0 {{ "%.6g" | format(bias.vref_v + case.bias_v) }}

* Detector capacitance, the packet of {{ packet_fc }} fC in transfer integration, and
* the ramp current in CTIA mode. Rd is left out, because node in rises by the
* whole input charge over C1 + Cdet + Cp and a low Rd would take part of the
* ramp. The down run carries the packet and the up run none, so the up run's
* window is the dark one that the eta bench subtracts.
Cdet in vsub {{ case.cdet_pf }}p
Ipacket vsub in pwl(0 0 {{ time(packet_at_us) }} 0 {{ time(packet_at_us + edge_us) }} {packet}
+ {{ time(packet_at_us + packet_us) }} {packet} {{ time(packet_at_us + packet_us + edge_us) }} 0)
Iramp vsub in pulse(0 {ramp} {{ time(start_us + lead_us) }} {{ time(slope_us) }} {{ time(slope_us) }}
+ {{ time(on_us - slope_us) }} {{ time(period_us) }})

* pixel and column load
Xdut in out vref phi1 phi2 phi3 phi4 phich vdd 0 gmci_pixel
Cl out 0 0.5p

* Clocks through a driver's 1 kohm: reset, transfer integration as in the eta
* bench, reset again, then CTIA with S4 open first, S1 and S2 next and S3
* closing last, {{ (gap_us * 1000) | round | int }} ns apart. The chopper is static.
Vphi1 phi1s 0 pwl(0 {vdd}
+{{ edge(transfer_us, "{vdd}", 0) }}
+{{ edge(again_us, 0, "{vdd}") }}
+{{ edge(open_us + gap_us, "{vdd}", 0) }})
Vphi2 phi2s 0 pwl(0 {vdd}
+{{ edge(open_us + gap_us, "{vdd}", 0) }})
Vphi3 phi3s 0 pwl(0 0
+{{ edge(ctia_us, 0, "{vdd}") }})
Vphi4 phi4s 0 pwl(0 {vdd}
+{{ edge(reset_us, "{vdd}", 0) }}
+{{ edge(again_us, 0, "{vdd}") }}
+{{ edge(open_us, "{vdd}", 0) }})
Vphich phichs 0 0
Rphi1 phi1s phi1 1k
Rphi2 phi2s phi2 1k
Rphi3 phi3s phi3 1k
Rphi4 phi4s phi4 1k
Rphich phichs phich 1k

* The ramp current flows in steps of {{ on_us }} us, and the output is read at the
* end of the {{ settle_us }} us pause after each, so the op-amp's lag behind a moving
* output is not counted as nonlinearity. Each ramp ends {{ beyond_v }} V beyond its
* rail at the high MiM corner and no further, because an output held at a
* rail while the steps go on costs the solver ten times the rest of the run.
* gmin is lowered because the default of 1e-12 drains the floating node in.
* noopiter starts the operating point from gmin stepping, because the plain
* Newton start meets a singular matrix in the op-amp that gmci.spice rejects.
.option gmin=1e-15 noopiter reltol=1e-5 abstol=1e-13

.control
{{- guard.start() }}
set wr_vecnames

* down, with the packet
set steps_down = {{ steps_down }}
tran {{ time(period_us) }} {{ time(stop_us) }} 0 {{ step_ns }}n
{{- guard.check("xdut.xop.yz") }}
meas tran charge_packet integ i(Vpin) from={{ time(from_us) }} to={{ time(to_us) }}
set packet_run = "$&charge_packet"

* the up run goes as far as the supply of this run needs
let steps = ceil((v(vdd)[0] - {{ bias.vref_v }} + {{ beyond_v }})/{{ "%.6g" | format(step_v) }})
let stop = {{ "%.6g" | format(start_us * 1e-6) }} + steps*{{ "%.6g" | format(period_us * 1e-6) }} + {{ "%.6g" | format(lead_us / 2 * 1e-6) }}
set steps_up = "$&steps"
set stop_up = "$&stop"
linearize v(out)
set down = $curplot

* up, without it
alterparam packet=0
alterparam ramp=-{{ ramp_na }}n
reset
tran {{ time(period_us) }} $stop_up 0 {{ step_ns }}n
{{- guard.check("xdut.xop.yz") }}
meas tran charge_dark integ i(Vpin) from={{ time(from_us) }} to={{ time(to_us) }}
let eta = ($packet_run - charge_dark)/{{ packet_fc }}f
set eta_value = "$&eta"
echo "eta = $&eta"
linearize v(out)
set up = $curplot

* settled output against the electrons on C2, from the ramp's start
{{- ramp_file("down") }}
{{- ramp_file("up") }}

echo "ramp_na = {{ ramp_na }}"
echo "ramp_start_us = {{ "%.4g" | format(start_us) }}"
echo "ramp_steps_down = $steps_down"
echo "ramp_steps_up = $steps_up"
echo "ramp_step_us = {{ on_us }}"
{{- guard.report() }}
.endc

.end
