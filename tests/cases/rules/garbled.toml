# Rule table cut off inside a value

[rules]
"M1.a" = 0.16
"M1.b" = 0.1.8
