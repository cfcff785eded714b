# Schematic scripts

The leaf schematics and symbols in `xschem/` were written by these scripts from device lists, with the reason for each size beside its device. Run one from the project root to rewrite its cells, then `make netlists`.

| Script | Cells |
|---|---|
| `loopfront/gen.py swallow pfd pump filter` | et_swallow, et_pfd, et_pump, et_filter |
| `buffers/cells.py tapbuf saff phasemon` | et_tapbuf, et_saff, et_phasemon |
| `support/blocks.py refbuf refdet div8 datarep` | et_refbuf, et_refdet, et_div8, et_datarep |
| `clkload.py` | et_clkload |
| `line/cells.py` (sizes in `line/sizes.json`) | et_stage, et_bias |

`support/blocks.py datarep` copies the devices of et_refbuf, the swallow gate, et_stage and et_tapbuf from their netlists in `build/xschem/`, so it must be rerun after any of them changes.

The delay copy in et_phasemon takes its device and capacitor sizes from `line/sizes.json`, so `buffers/cells.py phasemon` must also be rerun after the stage sizes change.
