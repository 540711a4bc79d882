{#- =============================================================================
    eta.sp.j2  injection efficiency from a charge packet at in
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
{%- macro time(t) %}{{ "%.4f" | format(t) }}u{% endmacro -%}
eta  injection efficiency of the pixel from a charge packet at in during transfer integration
* {{ header }}

* supplies, and the vref pin through its meter
.param packet={{ packet_na }}n
Vdd vdd 0 {vdd}
Vref vrefs 0 {{ bias.vref_v }}
Vpin vref vrefs 0
Vsub vsub 0 {{ "%.6g" | format(bias.vref_v + case.bias_v) }}

* detector and the packet of {{ packet_fc }} fC
Rd in vsub {{ case.rd_gohm }}g
Cdet in vsub {{ case.cdet_pf }}p
Ipacket vsub in pwl(0 0 {{ time(packet_at_us) }} 0 {{ time(packet_at_us + edge_us) }} {packet}
+ {{ time(packet_at_us + packet_us) }} {packet} {{ time(packet_at_us + packet_us + edge_us) }} 0)

* pixel and column load
Xdut in out vref phi1 phi2 phi3 phi4 phich vdd 0 gmci_pixel
Cl out 0 0.5p

* Clocks through a driver's 1 kohm: reset, then S4 opens and S1 follows
* {{ (gap_us * 1000) | round | int }} ns later. S2 stays closed, S3 open and the chopper static.
Vphi1 phi1s 0 pwl(0 {vdd} {{ time(transfer_us) }} {vdd} {{ time(transfer_us + edge_us) }} 0)
Vphi2 phi2s 0 {vdd}
Vphi3 phi3s 0 0
Vphi4 phi4s 0 pwl(0 {vdd} {{ time(reset_us) }} {vdd} {{ time(reset_us + edge_us) }} 0)
Vphich phichs 0 0
Rphi1 phi1s phi1 1k
Rphi2 phi2s phi2 1k
Rphi3 phi3s phi3 1k
Rphi4 phi4s phi4 1k
Rphich phichs phich 1k

* gmin is lowered because the default of 1e-12 drains the floating node in.
* noopiter starts the operating point from gmin stepping, because the plain
* Newton start meets a singular matrix in the op-amp that gmci.spice rejects.
.option gmin=1e-15 noopiter reltol=1e-5 abstol=1e-15

.control
{{- guard.start() }}

* with the packet
tran 10n {{ time(to_us) }} 0 50n
{{- guard.check("xdut.xop.yz") }}
meas tran charge_packet integ i(Vpin) from={{ time(from_us) }} to={{ time(to_us) }}
set packet_run = "$&charge_packet"

* without it, for the leakage through Rd
alterparam packet=0
reset
tran 10n {{ time(to_us) }} 0 50n
{{- guard.check("xdut.xop.yz") }}
meas tran charge_dark integ i(Vpin) from={{ time(from_us) }} to={{ time(to_us) }}

let eta = ($packet_run - charge_dark)/{{ packet_fc }}f
let charge_packet_fc = 1e15*$packet_run
let charge_dark_fc = 1e15*charge_dark
echo "eta = $&eta"
echo "charge_packet_fc = $&charge_packet_fc"
echo "charge_dark_fc = $&charge_dark_fc"
echo "window_from_us = {{ from_us }}"
echo "window_to_us = {{ to_us }}"
{{- guard.report() }}
.endc

.end
