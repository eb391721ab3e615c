# Rule name the deck lacks

[rules]
"M1.a" = 0.16
"M1.z" = 0.18
