# Figures not yet met

One row per figure the project has set and not met.  `.ci/run` prints this list; no release
is cut while it holds a row.

| # | figure | where it stands | issue |
|---|---|---|---|
| 1 | Central cells: Group1_new, Group2_new, Group3_new, static Group4, conventional footed Group1, precharge clock buffer | not drawn; only me_dand2_x1 exists | next |
| 2 | 20 to 30 cells in all (conventional Group2/Group3, domino OR2, keeper variants, CDL AOI/OAI stages, clock buffers x2 x4 x8, tap, fill, decap) | 1 cell | - |
| 3 | Corners ff, sf, fs characterised (Liberty) | tt and ss only; sf/fs/ff used by the keeper sizing bench only | - |
| 4 | Extracted modules compute equations (1)-(4) of the paper for all vectors | no module cell yet (me_dand2_x1 is checked against its own Verilog model) | - |
| 5 | Cell and tree areas against a Yosys-synthesised static tree on sg13g2_stdcell | no tree yet | - |
| 6 | BK_new and BK_conv 32-bit radix-4 blocks (`make block TREE=bk32`) | only the spine block exists | - |
| 7 | Phase 1 die (`make die`): scan chains, ring oscillators with on-chip dividers, 64-cell leakage arrays, sg13g2_io pads, seal ring, DRC clean, density | not started | - |
| 8 | `make corners` | not started (needs row 3) | - |
| 9 | me_dand2_x1 keeper on-current 10-25 % of the pull-down stack at sf | 45 % at L = 0.65 (W = 0.30); the keeper loses the fight at every corner, but costs about +75 % CLK->X; reaching 25 % needs L >= 1.2 or a split keeper (schematics/me_dand2_x1.md) | - |
| 10 | me_dand2_x1 area: the top half-row of the double-height frame holds no devices | 3.84 x 7.56 um; a later revision should use both halves | - |
| 11 | LVS property boundary in the kit's KLayout deck: a width 0.5 % off passes (as in netgen, 1 %) | the deck sets no MOS tolerance (rule_decks/mos_extraction.lvs, custom_reader.lvs), so KLayout compares W and L to a relative 1e-6: 0.5 % off fails there (tests/cases/lvs/README.md); netgen passes it | - |
