{#- ---------------------------------------------------------------------------
    figure.j2: the figure macro of every testbench
    ---------------------------------------------------------------------------
    A figure that is missing or not finite ends the run with exit code 1,
    which voids it, so no nan or stale value can reach a limit. -#}
{% macro figure(name) -%}
if ({{ name }} > -1e30) & ({{ name }} < 1e30)
  echo "{{ name }} = $&{{ name }}"
else
  echo "{{ name }} is missing or not finite"
  quit 1
end
{%- endmacro %}
