{#- cbt_core for SKY130 -#}
{%- extends 'cells/cbt_core.spice.j2' -%}
