{#- cbt_gm for SG13G2 -#}
{%- extends 'cells/cbt_gm.spice.j2' -%}
{%- block notes %}
* The input pair and the replica are thin-oxide, because a thick-oxide NMOS leaves only 0.05 to 0.15 V
* of VCM - Vt at 0.6 V. Their gates tunnel to the channel, so INP and INN draw gate current. Every other
* device is thick-oxide, so that no amplifier or mirror node loses current through a gate.
{%- endblock %}
