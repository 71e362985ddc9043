{#-
-----------------------------------------------------------------------
tank.j2  Tank macro of the cell and the budget decks
-----------------------------------------------------------------------
-#}
{% macro tank(tank_l, tank_c, cox) -%}
{% if tank_l.model == "inductor3" -%}
{% for plus, minus in [("IP", "IM"), ("QP", "QM")] -%}
XL{{ loop.index }} {{ plus }} VDD {{ minus }} VSS {{ tank_l.model }} w={{ tank_l.w_um }}u s={{ tank_l.s_um }}u d={{ tank_l.d_um }}u nr_r={{ tank_l.nr_r }} cox={{ cox }}
{% endfor -%}
{% else -%}
{% for out in ["IP", "IM", "QP", "QM"] -%}
XL{{ loop.index }} VDD {{ out }} VSS {{ tank_l.model }} w={{ tank_l.w_um }}u s={{ tank_l.s_um }}u d={{ tank_l.d_um }}u nr_r={{ tank_l.nr_r }} cox={{ cox }}
{% endfor -%}
{% endif -%}
{% for out in ["IP", "IM", "QP", "QM"] -%}
XCF{{ loop.index }} {{ out }} VSS {{ tank_c.model }} w={{ tank_c.w_um }}u l={{ tank_c.l_um }}u m=1
{% endfor -%}
{%- endmacro %}
