# Metal1 space 0.005 um above the deck

[rules]
"M1.a" = 0.16
"M1.b" = 0.185
