# DRC at its limits (tests/test_drc.py, drawn by kataloop/drclimits.py): every case is drawn twice
# in one GDS per kind, with d at the kit's value of its rule (must give no marker at all) and one
# grid step past it (must give the rule's marker at the case): one step short of a minimum, one step
# beyond a maximum (a kind's `past: 1`).  The rule values are read from the
# kit's rule tables (libs.tech/klayout/tech/drc/docs/main_rules.md and extra_rules.md), never written
# here: in a coordinate, a rule's name with _ for . (Cnt_a) is its value, d the distance under test.
# Rectangles: [layer, x1, y1, x2, y2] in um, every corner on the kit's 0.005 um grid.  Each structure
# is otherwise clean: widths, areas (M1.d 0.09, M2.d 0.144, Act.d 0.122, Gat.e 0.09 um2) and endcaps
# are kept, Metal1 is narrower than M1.e's 0.3 um and Metal2 than M2.e's 0.39 um.
grid: 0.005
# a substrate tie in the middle of a kind's cases where `tie` is true, so that N+ Activ has its LU.b
# tie within 20 um
tie:
  - [Activ, 0, 0, 0.36, 0.36]
  - [pSD, -0.18, -0.18, 0.54, 0.54]
  - [Cont, 0.10, 0.10, 0.26, 0.26]
  - [Metal1, 0, 0, 0.36, 0.36]
spacing:
  pitch: 3.0            # um between neighbouring cases (and between a case at the limit and past it)
  past: -1
  tie: true
  cases:
    - rule: M1.b          # Metal1 space
      shapes:
        - [Metal1, 0, 0, 0.20, 0.60]
        - [Metal1, 0.20 + d, 0, 0.40 + d, 0.60]
    - rule: M2.b          # Metal2 space
      shapes:
        - [Metal2, 0, 0, 0.24, 0.70]
        - [Metal2, 0.24 + d, 0, 0.48 + d, 0.70]
    - rule: Act.b         # Activ space (N+, no contact)
      shapes:
        - [Activ, 0, 0, 0.30, 0.50]
        - [Activ, 0.30 + d, 0, 0.60 + d, 0.50]
    - rule: Gat.b         # GatPoly space (field poly)
      shapes:
        - [GatPoly, 0, 0, 0.20, 0.60]
        - [GatPoly, 0.20 + d, 0, 0.40 + d, 0.60]
    - rule: Cnt.b         # Cont space: two contacts on one GatPoly pad under one Metal1
      shapes:
        - [Cont, 0, 0, Cnt_a, Cnt_a]
        - [Cont, Cnt_a + d, 0, 2 * Cnt_a + d, Cnt_a]
        - [GatPoly, -Cnt_d, -Cnt_d, 2 * Cnt_a + d + Cnt_d, Cnt_a + Cnt_d]
        - [Metal1, -M1_c1, -M1_c1, 2 * Cnt_a + d + M1_c1, Cnt_a + M1_c1]
enclosure:
  pitch: 3.0
  past: -1
  tie: true
  cases:
    - rule: Cnt.c         # Activ around Cont, on the left side
      shapes:
        - [Cont, 0, 0, Cnt_a, Cnt_a]
        - [Activ, -d, -0.17, Cnt_a + Cnt_c, Cnt_a + 0.17]
        - [Metal1, -M1_c1, -0.20, Cnt_a + M1_c1, Cnt_a + 0.20]
    - rule: Cnt.d         # GatPoly around Cont, on the left side
      shapes:
        - [Cont, 0, 0, Cnt_a, Cnt_a]
        - [GatPoly, -d, -0.20, Cnt_a + Cnt_d, Cnt_a + 0.20]
        - [Metal1, -M1_c1, -0.20, Cnt_a + M1_c1, Cnt_a + 0.20]
    - rule: M1.c          # Metal1 covers Cont: past the limit the Cont sticks out on the left
      shapes:
        - [Cont, 0, 0, Cnt_a, Cnt_a]
        - [GatPoly, -Cnt_d, -0.50, Cnt_a + Cnt_d, Cnt_a + Cnt_d]
        - [Metal1, -d, -0.50, Cnt_a - d, Cnt_a + M1_c1]
    - rule: M1.c1         # Metal1 endcap over Cont (no enclosure on the sides, so the top is the endcap)
      shapes:
        - [Cont, 0, 0, Cnt_a, Cnt_a]
        - [GatPoly, -Cnt_d, -0.50, Cnt_a + Cnt_d, Cnt_a + Cnt_d]
        - [Metal1, 0, -0.50, Cnt_a, Cnt_a + d]
    - rule: V1.c          # Metal1 around Via1, on the left side
      shapes:
        - [Via1, 0, 0, V1_a, V1_a]
        - [Metal1, -d, -V1_c1, V1_a + V1_c, V1_a + 0.40]
        - [Metal2, -M2_c, -0.20, V1_a + M2_c, V1_a + 0.50]
    - rule: V1.c1         # Metal1 endcap under Via1 (sides at V1.c, so the bottom is the endcap)
      shapes:
        - [Via1, 0, 0, V1_a, V1_a]
        - [Metal1, -V1_c, -d, V1_a + V1_c, V1_a + 0.45]
        - [Metal2, -M2_c, -0.20, V1_a + M2_c, V1_a + 0.50]
    - rule: M2.c          # Metal2 around Via1, on the left side (the right side takes what the left loses)
      shapes:
        - [Via1, 0, 0, V1_a, V1_a]
        - [Metal1, -V1_c, -V1_c1, V1_a + V1_c, V1_a + 0.40]
        - [Metal2, -d, -0.20, V1_a + 2 * M2_c - d, V1_a + 0.50]
    - rule: M2.c1         # Metal2 endcap over Via1 (sides at M2.c, so the bottom is the endcap)
      shapes:
        - [Via1, 0, 0, V1_a, V1_a]
        - [Metal1, -V1_c, -V1_c1, V1_a + V1_c, V1_a + 0.40]
        - [Metal2, -M2_c, -d, V1_a + M2_c, V1_a + 0.70]
# latch-up: d is the distance from an NWell tie to the far edge of P+ Activ in its NWell (LU.a), and
# from a substrate tie to the near edge of N+ Activ (LU.b), each beside its tie's Activ
latchup:
  pitch: 25.0
  tie: false
  past: 1
  cases:
    - rule: LU.a
      shapes:
        - [NWell, -0.50, -0.50, 0.86 + d, 1.00]
        - [Activ, 0, 0, 0.36, 0.36]
        - [Cont, 0.10, 0.10, 0.26, 0.26]
        - [Metal1, 0, 0, 0.36, 0.36]
        - [Activ, 0.06 + d, 0, 0.36 + d, 0.50]
        - [pSD, -0.12 + d, -0.18, 0.54 + d, 0.68]
    - rule: LU.b
      shapes:
        - [Activ, 0, 0, 0.36, 0.36]
        - [pSD, -0.18, -0.18, 0.54, 0.54]
        - [Cont, 0.10, 0.10, 0.26, 0.26]
        - [Metal1, 0, 0, 0.36, 0.36]
        - [Activ, 0.36 + d, 0, 0.66 + d, 0.50]
