{#- =============================================================================
    gmci_opamp.spice.j2  chopper-stabilised two-stage Miller op-amp
    ============================================================================= -#}
* {{ header }}
* gmci_opamp  chopper-stabilised two-stage Miller op-amp
{#- Each finger takes half of the strips beside it, as Magic extracts a shared strip. #}
{%- macro dev(name, d, g, s, b, sz) %}
{%- set area = "%.4g" | format(sz.w * strip / 2) %}
{%- set perimeter = "%.4g" | format(sz.w + strip) %}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} sky130_fd_pr__{{ sz.model }} w={{ sz.w }} l={{ sz.l }} m={{ sz.m }} ad={{ area }} as={{ area }} pd={{ perimeter }} ps={{ perimeter }}
{%- endmacro %}

.subckt gmci_opamp inp inn out ibias phich vdd vss

* chopper clock
{{- dev("inv_p", "phichb", "phich", "vdd", "vdd", op.inv_p) }}
{{- dev("inv_n", "phichb", "phich", "vss", "vss", op.inv_n) }}

* input chopper
{{- dev("ci1", "g1", "phichb", "inn", "vss", op.chopper_in) }}
{{- dev("ci2", "g2", "phichb", "inp", "vss", op.chopper_in) }}
{{- dev("ci3", "g1", "phich", "inp", "vss", op.chopper_in) }}
{{- dev("ci4", "g2", "phich", "inn", "vss", op.chopper_in) }}

* bias and tail
{{- dev("mb", "ibias", "ibias", "vss", "vss", op.mb) }}
{{- dev("m5", "tail", "ibias", "vss", "vss", op.m5) }}

* input pair
{{- dev("m1", "d1", "g1", "tail", "vss", op.m1) }}
{{- dev("m2", "d2", "g2", "tail", "vss", op.m2) }}

* mirror load on the pair's drains
{{- dev("m3", "d1", "x", "vdd", "vdd", op.m3) }}
{{- dev("m4", "d2", "x", "vdd", "vdd", op.m4) }}

* output chopper: the diode side sets x, the other side drives y
{{- dev("co1", "d1", "phichb", "x", "vss", op.chopper_out) }}
{{- dev("co2", "d2", "phichb", "y", "vss", op.chopper_out) }}
{{- dev("co3", "d1", "phich", "y", "vss", op.chopper_out) }}
{{- dev("co4", "d2", "phich", "x", "vss", op.chopper_out) }}

* second stage
{{- dev("m6", "out", "y", "vdd", "vdd", op.m6) }}
{{- dev("m7", "out", "ibias", "vss", "vss", op.m7) }}

* compensation, top plate on the resistor side
Xrz y yz vss sky130_fd_pr__{{ op.rz.model }} l={{ op.rz.l }} m={{ op.rz.m }}
Xcc yz out sky130_fd_pr__{{ op.cc.model }} w={{ op.cc.w }} l={{ op.cc.l }} m={{ op.cc.m }}

.ends gmci_opamp
