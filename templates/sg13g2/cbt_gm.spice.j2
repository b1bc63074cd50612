{#- cbt_gm for SG13G2 -#}
{%- extends 'cells/cbt_gm.spice.j2' -%}
{%- block notes %}
* Every device is thick-oxide, so that no input, amplifier or mirror node loses current through a gate.
* VCM sits at {{ kit.vcm }} V, where the thick-oxide pair keeps VCM - Vt above VDS1 and the half input swing
* at ss and -40 C. The CMFB inputs are long, so that their larger VGS keeps their tails well above VSS and
* the output common mode falls less at a wide differential swing.
{%- endblock %}
