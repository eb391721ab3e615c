# Negative rule value

[rules]
"M1.b" = -0.18
