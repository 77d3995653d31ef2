sunode pincap: {{title}}
{{header}}
.end
