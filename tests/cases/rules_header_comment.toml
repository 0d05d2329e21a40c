# case: no Cnt.f, and a comment and spaces in the table's header
# SG13G2 Layout Rules Rev. 0.4, values in um (areas in um2)
# one rule a line, so that a reader can name the line of a bad entry

[ rule ]  # values in um
"Grid" = { value = 0.005, section = "3.1 Grid Rules" }
"NW.a" = { value = 0.62, section = "5.1 NWell" }
"NW.b" = { value = 0.62, section = "5.1 NWell" }
"NW.c" = { value = 0.31, section = "5.1 NWell" }
"NW.d" = { value = 0.31, section = "5.1 NWell" }
"NW.e" = { value = 0.24, section = "5.1 NWell" }
"NW.f" = { value = 0.24, section = "5.1 NWell" }
"Act.a" = { value = 0.15, section = "5.5 Activ" }
"Act.b" = { value = 0.21, section = "5.5 Activ" }
"Act.c" = { value = 0.23, section = "5.5 Activ" }
"Act.d" = { value = 0.122, section = "5.5 Activ" }
"Gat.a" = { value = 0.13, section = "5.8 GatPoly" }
"Gat.b" = { value = 0.18, section = "5.8 GatPoly" }
"Gat.c" = { value = 0.18, section = "5.8 GatPoly" }
"Gat.d" = { value = 0.07, section = "5.8 GatPoly" }
"Gat.e" = { value = 0.09, section = "5.8 GatPoly" }
"pSD.a" = { value = 0.31, section = "5.10 pSD" }
"pSD.b" = { value = 0.31, section = "5.10 pSD" }
"pSD.c" = { value = 0.18, section = "5.10 pSD" }
"pSD.c1" = { value = 0.03, section = "5.10 pSD" }
"pSD.d" = { value = 0.18, section = "5.10 pSD" }
"pSD.d1" = { value = 0.03, section = "5.10 pSD" }
"pSD.i" = { value = 0.30, section = "5.10 pSD" }
"pSD.j" = { value = 0.30, section = "5.10 pSD" }
"Cnt.a" = { value = 0.16, section = "5.14 Cont" }
"Cnt.b" = { value = 0.18, section = "5.14 Cont" }
"Cnt.c" = { value = 0.07, section = "5.14 Cont" }
"Cnt.d" = { value = 0.07, section = "5.14 Cont" }
"Cnt.e" = { value = 0.14, section = "5.14 Cont" }
"Cnt.g1" = { value = 0.09, section = "5.14 Cont" }
"Cnt.g2" = { value = 0.09, section = "5.14 Cont" }
"M1.a" = { value = 0.16, section = "5.16 Metal1" }
"M1.b" = { value = 0.18, section = "5.16 Metal1" }
"M1.c" = { value = 0.0, section = "5.16 Metal1" }
"M1.c1" = { value = 0.05, section = "5.16 Metal1" }
"M1.d" = { value = 0.09, section = "5.16 Metal1" }
"M2.a" = { value = 0.20, section = "5.17 Metal(n=2-5)" }
"M2.b" = { value = 0.21, section = "5.17 Metal(n=2-5)" }
"M2.c" = { value = 0.005, section = "5.17 Metal(n=2-5)" }
"M2.c1" = { value = 0.05, section = "5.17 Metal(n=2-5)" }
"M2.d" = { value = 0.144, section = "5.17 Metal(n=2-5)" }
"V1.a" = { value = 0.19, section = "5.19 Via1" }
"V1.b" = { value = 0.22, section = "5.19 Via1" }
"V1.c" = { value = 0.01, section = "5.19 Via1" }
"V1.c1" = { value = 0.05, section = "5.19 Via1" }
"V2.a" = { value = 0.19, section = "5.20 Via(n=2-4)" }
"V2.b" = { value = 0.22, section = "5.20 Via(n=2-4)" }
