# Rule value given as text

[rules]
"M1.b" = "0.18"
