{# =============================================================================
    offset.sp.j2  op-amp offset bench, both chopper states
    ============================================================================= -#}
offset  op-amp offset in both chopper states at unity feedback
* {{ header }}

* supplies and bias
Vdd vdd 0 {vdd}
Vref ref 0 {{ bias.vref_v }}
Vch ch 0 0
Bib vdd ib I = {{ bias.ibias_ua }}u*(temper+273.15)/({{ bias.ibias_tnom }}+273.15)

* unity feedback; the 0 V sources carry the current that each input draws
Vinp ref inp 0
Vinn out inn 0
Xdut inp inn out ib ch vdd 0 gmci_opamp

* The default gmin would hide the switches' junction leakage at inn and inp.
.option gmin=1e-15 reltol=1e-6 vntol=1e-9 abstol=1e-16

.control
* chopper low
op
let offset_a = 1e3*(v(out) - v(ref))
let inn_a = 1e12*i(vinn)
let inp_a = 1e12*i(vinp)
let supply = v(vdd)

* chopper high, same instance and mismatch draw
alter vch dc = supply
op
let offset_b = 1e3*(v(out) - v(ref))
let inn_b = 1e12*i(vinn)
let inp_b = 1e12*i(vinp)
let residual = (op1.offset_a + offset_b)/2

echo "offset_a_mv = $&op1.offset_a"
echo "offset_b_mv = $&offset_b"
echo "offset_residual_mv = $&residual"
echo "inn_leak_a_pa = $&op1.inn_a"
echo "inn_leak_b_pa = $&inn_b"
echo "inp_leak_a_pa = $&op1.inp_a"
echo "inp_leak_b_pa = $&inp_b"
.endc

.end
