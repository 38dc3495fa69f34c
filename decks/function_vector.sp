* vector {{id}}: {{state}}
{{alters}}
op
let output_{{id}} = v(out)
echo "output_{{id}} = $&output_{{id}}"
destroy all
