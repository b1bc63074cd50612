{#- cbt_gm for SKY130 -#}
{%- extends 'cells/cbt_gm.spice.j2' -%}
