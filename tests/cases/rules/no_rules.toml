# Table without a rules section

[rule]
"M1.b" = 0.18
