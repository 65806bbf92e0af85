# kr_presc_nor layout: NBL.a at the first well tie

## Seen

The first drawing of `kr_presc_nor` failed the kit's KLayout deck with two NBL.a errors (minimum nBuLay width 1.00 µm), both at the first `ntap1` under the VDD rail. Every nBuLay shape in the GDS was wider than 1 µm, and the ties were already drawn 1 µm wide, as `signoff help drawn` advises for NBL.a.

## Cause

The `ntap1` PCell draws nBuLay over its own NWell, 0.24 µm around the tie. The deck also generates a buried layer under any wide NWell, 1 µm inside its edges, and checks the width of the union of the two. Our NWell ended 0.3 µm over the rail and 0.31 µm left of the first device, so the generated layer stopped below and to the right of the first tie's nBuLay. The two overlapped only in part, and the deck's width check, which measures corner to corner, found the step between them too narrow (0.86 µm from the drawing). The ties further along the rail only stuck out at the top, which leaves no narrow part.

## Fix

The NWell now reaches 1.2 µm over the top of the VDD rail. The first tie starts 1 µm from the left end of the row, and the last tie's nBuLay ends at least 1 µm short of the NWell's right edge. Every tie's nBuLay then lies inside the generated layer. `signoff run signoff/kr_presc_nor.toml --only drc` reports no violation (2026-12-23).
