{#- cbt_bias for SKY130 -#}
{%- extends 'cells/cbt_bias.spice.j2' -%}
