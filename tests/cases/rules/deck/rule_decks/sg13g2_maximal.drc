# Literal rule values in the style of the kit's maximal deck

Activ.ext_width(0.23.um)
end.().output("Act.c", "Min. Activ drain/source extension = 0.23")
Cont.ext_not(Metal1)
end.().output("Cnt.h", "Cont must be covered with Metal1")
Metal2.ext_enclosing(Via1, 0.005.um)
end.().output("M2.c", "Min. Metal2 enclosure of Via1 = 0.005")
Metal2.ext_area(0.144.um2)
end.().output("M2.d", "Min. Metal2 area (µm²) = 0.144")
