# Layout rules of our own

The kit's DRC in `signoff` is the sign-off for every drawn cell. Besides it, we measure two groups of the kit's rules with a script of our own, artivo/rules.py, on every GDS in build/gds. The script reads a file with the `klayout` Python module, flattens the top cell and works on KLayout regions. The numbers and layer definitions are taken from the SG13G2 Layout Rules (Rev. 0.4).

## LU.b, substrate ties

Every part of N+Activ in PWell must lie within 20 µm of a substrate tie (Section 7.2.2). The derived layers follow Section 4.2:

- PWell is NOT (NWell OR PWell:block) OR PWell:drawing
- nSD is NOT (pSD OR nSD:block) OR nSD:drawing
- N+Activ is Activ AND nSD
- a substrate tie is Activ AND pSD, in PWell

| Layer | GDS |
|---|---|
| Activ | 1/0 |
| nSD | 7/0 |
| nSD:block | 7/21 |
| pSD | 14/0 |
| NWell | 31/0 |
| PWell:drawing | 46/0 |
| PWell:block | 46/21 |

The distance is Euclidean, from any point of N+Activ to the nearest point of a tie, so a long N+ strip that starts beside a tie still fails where it runs past 20 µm. The ties are grown by a 256-sided polygon inscribed in the circle, which reaches up to 2 nm short at 20 µm, so a marginal part is flagged rather than missed. The reported figure is the largest distance of any N+ part to its nearest tie, found by bisection to 1 nm. A file with no N+Activ in PWell passes with a line that says so. A file with N+Activ and no tie fails.

## Wide-metal spacing

A line wider than the width below needs the given space to any metal of the same layer beside it, where the two run parallel over more than the given length.

| Rule | Layer | GDS | Wider than (µm) | Run over (µm) | Space (µm) |
|---|---|---|---|---|---|
| M1.e | Metal1 | 8/0 | 0.3 | 1.0 | 0.22 |
| M1.f | Metal1 | 8/0 | 10.0 | 10.0 | 0.60 |
| Mn.e | Metal2 to Metal5 | 10/0, 30/0, 50/0, 67/0 | 0.39 | 1.0 | 0.24 |
| Mn.f | Metal2 to Metal5 | 10/0, 30/0, 50/0, 67/0 | 10.0 | 10.0 | 0.60 |
| TM2.bR | TopMetal2 | 134/0 | 5.0 | 50.0 | 5.00 |

The values come from Sections 5.16, 5.17 and 5.25. The wide part of a line is what survives shrinking the metal by half the width and growing it back, so a line of exactly the width is not wide. The space is a KLayout separation check between the metal and its wide parts with the projection metric, and the run is the projected length of one edge on the other. TM2.bR is not checked inside IND (27/0), as its Note 1 says. The document lists TM2.bR as a recommended rule, and we hold it as a hard one. Each gap is counted once, and the reported figure is the smallest space found.

The separation check runs with shielding off. Because the wide parts share their edges with the metal, a shielded check sees every gap as blocked and reports nothing. The kit's own deck builds M1.e, M1.f, Mn.e, Mn.f and TM2.bR the same way. We ran its `run_drc.py --table=metaln` in flat and in deep mode on two 0.5 µm Metal2 lines 0.23 µm apart over 2 µm, and it reported no violation.

## Running it

    make rules

This runs the script on every build/gds/*.gds and fails when that folder holds no GDS. The script can also be given files directly:

    python3 -m artivo.rules build/gds/vic_rconv.gds

It prints a line for each rule of each file, with the number of violations and the worst figure, and a last line of `rules PASS` or `rules FAIL`. It exits with status 1 on any violation, and also on a missing, empty, garbled or unreadable file, a file with no top cell or an empty top cell, and when no file is given. Of several top cells, the one named like the file is taken. The tests in tests/test_rules.py draw their own small layouts.

## Not checked

- LU.a (P+Activ in NWell to an NWell tie) and LU.c to LU.d1 (tie extension beyond Cont).
- The 45-degree rules (M1.g, M1.i, Mn.g, Mn.i), plain width and space, and density. The kit's DRC covers these.
- Metal purposes other than drawing (pin, filler, mask). Pins lie on drawn metal, and fillers have rules of their own.
- Isolated PWell (nBuLay) and the digital substrate layers. Their ties count as substrate ties here, as Section 4.2 defines them.
- Connectivity. A tie counts whether or not it is wired to VSS.
