{#- cbt_dac for SG13G2 -#}
{%- extends 'cells/cbt_dac.spice.j2' -%}
{#- Take the unit sources and reference units from the thick-oxide devices -#}
{%- set source_model = 'sg13_hv_nmos' %}
{%- block notes %}
* The unit sources and reference units are thick-oxide sg13_hv_nmos. A 1/20 um sg13_lv_nmos diode at
* 0.4 nA sits at 22 to 140 mV from 85 to -40 C, below saturation, and its copies then run 33 to 167 %
* above I_u. The sg13_hv_nmos diode sits near 0.4 V and its copies within 0.3 %.
{%- endblock %}
