{#- cbt_mirror for SKY130 -#}
{%- extends 'cells/cbt_mirror.spice.j2' -%}
{%- block notes %}
* M1 and M2 run in weak inversion at every code, so VB sits a few UT above the lower edge when cold.
{%- endblock %}
