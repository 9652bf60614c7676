# Diffusion-sharing bound

Written by `make bound` (`kataloop/bound.py`) at commit 9d60311, from the cells' GDS as built (`make layout`).

Per row (nMOS, pMOS) the fingers are the edges of a multigraph on the diffusion nets; the fewest trails
covering it are, summed over its connected components, max(1, odd-degree nets / 2), and the row needs
fingers + trails - 1 columns.  C is the larger row's count; the bound is the width `layout.Builder`
gives 2C + 1 slots, 0.255 + 0.255 x (2C + 1) + 0.255 um, in whole 0.48 um sites.
Limit: the bound plus 1 site (template `bound.max_sites_over`), and at most cell.yaml `max_sites` (kl_dxor2_1 18).  Reached, Via1 and Metal2 (merged polygons) are read from the GDS (prBoundary 189/4).

| cell | kind | transistors | fingers n/p | trails n/p | columns C | bound um | bound sites | limit sites | reached um | reached sites | sites over | within 1 site | Via1 | Metal2 | target |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| kl_buf_1 | logic | 4 | 2 / 2 | 1 / 1 | 2 | 1.785 | 4 | 5 | 1.920 | 4 | 0 | yes | 0 | 0 | met |
| kl_buf_2 | logic | 4 | 3 / 3 | 1 / 1 | 3 | 2.295 | 5 | 6 | 2.400 | 5 | 0 | yes | 0 | 0 | met |
| kl_buf_4 | logic | 4 | 6 / 6 | 1 / 1 | 6 | 3.825 | 8 | 9 | 3.840 | 8 | 0 | yes | 0 | 0 | met |
| kl_dxor2_1 | logic | 24 | 10 / 14 | 4 / 1 | 14 | 7.905 | 17 | 18 | 11.040 | 23 | 6 | no | 22 | 8 | not met |
| kl_inv_1 | logic | 2 | 1 / 1 | 1 / 1 | 1 | 1.275 | 3 | 4 | 1.440 | 3 | 0 | yes | 0 | 0 | met |
| kl_inv_2 | logic | 2 | 2 / 2 | 1 / 1 | 2 | 1.785 | 4 | 5 | 1.920 | 4 | 0 | yes | 0 | 0 | met |
| kl_inv_4 | logic | 2 | 4 / 4 | 1 / 1 | 4 | 2.805 | 6 | 7 | 2.880 | 6 | 0 | yes | 0 | 0 | met |
| kl_nand2_1 | logic | 4 | 2 / 2 | 1 / 1 | 2 | 1.785 | 4 | 5 | 1.920 | 4 | 0 | yes | 0 | 0 | met |
| kl_nor2_1 | logic | 4 | 2 / 2 | 1 / 1 | 2 | 1.785 | 4 | 5 | 1.920 | 4 | 0 | yes | 0 | 0 | met |
| kl_tiehi | tie | 2 | 1 / 1 | 1 / 1 | 1 | 1.275 | 3 | 4 | 1.440 | 3 | 0 | yes | 0 | 0 | met |
| kl_tielo | tie | 2 | 1 / 1 | 1 / 1 | 1 | 1.275 | 3 | 4 | 1.440 | 3 | 0 | yes | 0 | 0 | met |

10 of 11 cells meet their limit.
