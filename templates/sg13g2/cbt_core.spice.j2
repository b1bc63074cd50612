{#- cbt_core for SG13G2 -#}
{%- extends 'cells/cbt_core.spice.j2' -%}
