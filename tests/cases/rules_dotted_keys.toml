# case: the rules as dotted keys, so no [rule] line, and no Cnt.f
# SG13G2 Layout Rules Rev. 0.4, values in um (areas in um2)

rule."Grid" = { value = 0.005, section = "3.1 Grid Rules" }
rule."NW.a" = { value = 0.62, section = "5.1 NWell" }
rule."NW.b" = { value = 0.62, section = "5.1 NWell" }
rule."NW.c" = { value = 0.31, section = "5.1 NWell" }
rule."NW.d" = { value = 0.31, section = "5.1 NWell" }
rule."NW.e" = { value = 0.24, section = "5.1 NWell" }
rule."NW.f" = { value = 0.24, section = "5.1 NWell" }
rule."Act.a" = { value = 0.15, section = "5.5 Activ" }
rule."Act.b" = { value = 0.21, section = "5.5 Activ" }
rule."Act.c" = { value = 0.23, section = "5.5 Activ" }
rule."Act.d" = { value = 0.122, section = "5.5 Activ" }
rule."Gat.a" = { value = 0.13, section = "5.8 GatPoly" }
rule."Gat.b" = { value = 0.18, section = "5.8 GatPoly" }
rule."Gat.c" = { value = 0.18, section = "5.8 GatPoly" }
rule."Gat.d" = { value = 0.07, section = "5.8 GatPoly" }
rule."Gat.e" = { value = 0.09, section = "5.8 GatPoly" }
rule."pSD.a" = { value = 0.31, section = "5.10 pSD" }
rule."pSD.b" = { value = 0.31, section = "5.10 pSD" }
rule."pSD.c" = { value = 0.18, section = "5.10 pSD" }
rule."pSD.c1" = { value = 0.03, section = "5.10 pSD" }
rule."pSD.d" = { value = 0.18, section = "5.10 pSD" }
rule."pSD.d1" = { value = 0.03, section = "5.10 pSD" }
rule."pSD.i" = { value = 0.30, section = "5.10 pSD" }
rule."pSD.j" = { value = 0.30, section = "5.10 pSD" }
rule."Cnt.a" = { value = 0.16, section = "5.14 Cont" }
rule."Cnt.b" = { value = 0.18, section = "5.14 Cont" }
rule."Cnt.c" = { value = 0.07, section = "5.14 Cont" }
rule."Cnt.d" = { value = 0.07, section = "5.14 Cont" }
rule."Cnt.e" = { value = 0.14, section = "5.14 Cont" }
rule."Cnt.g1" = { value = 0.09, section = "5.14 Cont" }
rule."Cnt.g2" = { value = 0.09, section = "5.14 Cont" }
rule."M1.a" = { value = 0.16, section = "5.16 Metal1" }
rule."M1.b" = { value = 0.18, section = "5.16 Metal1" }
rule."M1.c" = { value = 0.0, section = "5.16 Metal1" }
rule."M1.c1" = { value = 0.05, section = "5.16 Metal1" }
rule."M1.d" = { value = 0.09, section = "5.16 Metal1" }
rule."M2.a" = { value = 0.20, section = "5.17 Metal(n=2-5)" }
rule."M2.b" = { value = 0.21, section = "5.17 Metal(n=2-5)" }
rule."M2.c" = { value = 0.005, section = "5.17 Metal(n=2-5)" }
rule."M2.c1" = { value = 0.05, section = "5.17 Metal(n=2-5)" }
rule."M2.d" = { value = 0.144, section = "5.17 Metal(n=2-5)" }
rule."V1.a" = { value = 0.19, section = "5.19 Via1" }
rule."V1.b" = { value = 0.22, section = "5.19 Via1" }
rule."V1.c" = { value = 0.01, section = "5.19 Via1" }
rule."V1.c1" = { value = 0.05, section = "5.19 Via1" }
rule."V2.a" = { value = 0.19, section = "5.20 Via(n=2-4)" }
rule."V2.b" = { value = 0.22, section = "5.20 Via(n=2-4)" }
