{#- The tank of each output: spiral L1..L4 from VDD (kit inductor2: p, m,
    substrate) and fixed cap_cmim Cf1..Cf4 to VSS. One source for the cell
    and the bench decks. -#}
{% macro tank(tank_l, tank_c, cox) -%}
{% for out in ["IP", "IM", "QP", "QM"] -%}
XL{{ loop.index }} VDD {{ out }} VSS {{ tank_l.model }} w={{ tank_l.w_um }}u s={{ tank_l.s_um }}u d={{ tank_l.d_um }}u nr_r={{ tank_l.nr_r }} cox={{ cox }}
{% endfor -%}
{% for out in ["IP", "IM", "QP", "QM"] -%}
XCF{{ loop.index }} {{ out }} VSS {{ tank_c.model }} w={{ tank_c.w_um }}u l={{ tank_c.l_um }}u m=1
{% endfor -%}
{%- endmacro %}
