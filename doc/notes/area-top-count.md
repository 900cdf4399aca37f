# area estimate: the top level's own devices counted as the whole macro

**What failed.** The first run of the area count (doc/tools/area.py) printed a row "pll (its own
devices)" of 18182 fins and 860 um2, the sum of every block, so the analog total read 1719 um2,
twice the blocks' sum.

**Cause.** The top's own devices were counted by a copy of the cell table with the top's children
cleared, but the copy was merged with the original table in the wrong order (`{top: ...} | cells`),
so the original entry, children and all, won, and the whole hierarchy was counted again.

**Fix.** The cleared entry is merged last (`cells | {top: ...}`). The top, spice/pll.sp, holds only
wire loads ({cw}, not counted), so it has no row of its own now: total 860 um2, equal to the sum of
the blocks.

**Run.** `/usr/bin/python3 doc/tools/area.py` on the spice/ of this tree (a count, no simulation).
