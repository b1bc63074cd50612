{#- cbt_mirror for SG13G2 -#}
{%- extends 'cells/cbt_mirror.spice.j2' -%}
{%- block notes %}
* Every device is thick-oxide. The thin-oxide sg13_lv_pmos loses gate current to tunnelling and its
* low threshold at ff and 85 C leaves no window for VB.
{%- endblock %}
