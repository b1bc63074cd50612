{#- cbt_dac for SG13G2 -#}
{%- extends 'cells/cbt_dac.spice.j2' -%}
{%- block notes %}
* The unit sources, reference units and dump diode are thick-oxide devices and the switches and
* inverters thin-oxide ones. A 1/20 um sg13_lv_nmos diode at 0.4 nA sits at 22 to 140 mV from 85 to
* -40 C, below saturation, and its copies then run 33 to 167 % above I_u.
{%- endblock %}
