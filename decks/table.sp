sunode table: {{title}}
{{header}}
.end
