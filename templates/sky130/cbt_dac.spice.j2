{#- cbt_dac for SKY130 -#}
{%- extends 'cells/cbt_dac.spice.j2' -%}
