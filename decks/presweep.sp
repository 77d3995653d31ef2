sunode presweep: {{title}}
{{header}}
.end
