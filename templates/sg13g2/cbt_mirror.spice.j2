{#- cbt_mirror for SG13G2 -#}
{%- extends 'cells/cbt_mirror.spice.j2' -%}
{%- block notes %}
* At 1.2 V the window closes in strong inversion, so M1 runs near an inversion coefficient of 1 to 2
* at code 63 and M5 at only a few times its density.
{%- endblock %}
