{#- =============================================================================
    guard.j2  band of the op-amp's compensation node in transient runs
    ============================================================================= -#}
{#- The kit's xhigh_po body resistance turns negative beyond about 233 V, so a
    solver step that throws yz far out runs away and voids the run's figures.
    Each run's least and greatest yz are measured, and a run that leaves the
    band, or has no yz vector, stops the deck. -#}
{%- set below_v = 0.5 %}
{%- set above_v = 0.5 %}

{%- macro start() %}
set yz_least = 1e30
set yz_greatest = -1e30
{%- endmacro %}

{%- macro check(node) %}
let yz_low = -1e30
let yz_high = 1e30
let yz_supply = -1e30
meas tran yz_low min v({{ node }})
meas tran yz_high max v({{ node }})
meas tran yz_supply max v(vdd)
if yz_low eq -1e30
  echo "error: no vector v({{ node }}) to guard"
  quit 1
end
if yz_supply eq -1e30
  echo "error: no vector v(vdd) to set the band of yz"
  quit 1
end
let yz_outside = (yz_low lt -{{ below_v }}) + (yz_high gt yz_supply + {{ above_v }})
if yz_outside gt 0
  echo "error: yz reached $&yz_low to $&yz_high V, outside -{{ below_v }} V to VDD + {{ above_v }} V"
  quit 1
end
if yz_low lt $yz_least
  set yz_least = "$&yz_low"
end
if yz_high gt $yz_greatest
  set yz_greatest = "$&yz_high"
end
{%- endmacro %}

{%- macro report() %}
echo "yz_low_v = $yz_least"
echo "yz_high_v = $yz_greatest"
{%- endmacro %}
