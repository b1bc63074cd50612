{#- Device macros shared by every cell template -#}
{#- Name segment k, from 1, of a device of this many segments -#}
{%- macro segment(name, k, segments) -%}
{{ name }}{{ ('_s%d' % k) if segments > 1 else '' }}
{%- endmacro -%}
{#- Write one device as a series stack of equal segments, drain first -#}
{%- macro stack(name, drain, gate, source, bulk, model, w, l, segments) -%}
{%- for k in range(segments) %}
{{ segment(name, k + 1, segments) }} {{ drain if k == 0 else '%s_n%d' % (name, k) }} {{ gate }} {{ source if k == segments - 1 else '%s_n%d' % (name, k + 1) }} {{ bulk }} {{ model }} W={{ kit.size(w) }} L={{ kit.size(l) }}
{%- endfor %}
{%- endmacro -%}
