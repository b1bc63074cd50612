{#- cbt_bias for SG13G2 -#}
{%- extends 'cells/cbt_bias.spice.j2' -%}
