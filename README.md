# zipfa

zipfa is a library of one-bit full-adder cells for the IHP SG13G2 process, drawn for a datapath
team that must pick the adder with the lowest energy per addition at 1.2 V. Every cell is
double height, abuts the kit's sg13g2_stdcell cells in both of its rows and is drawn by its own
KLayout PCell from the kit's layers.

| Cell | Circuit | Devices | State |
|---|---|---|---|
| zipfa_fa_cmos_1 | conventional CMOS (mirror carry and sum stages) | 28 | drawn, clean in DRC, LVS, abutment and LEF; Liberty at three corners; placed and routed in the ripple block |
| zipfa_fa_zipper_1 | Zipper NP-CMOS dynamic (bridge carry n-stage, p-stage sum) with keepers | 16 + 6 | drawn, clean in DRC, LVS, abutment and LEF; Liberty at three corners with setup and holds; not in a block yet |
| zipfa_fa_multi_1 | multi-output dynamic with M6 in its final position, keepers and static output stages | 21 + 14 | drawn, clean in DRC, LVS, abutment and LEF; Liberty at three corners with setup and holds; restoring bench and retention rows pass; not in a block yet |
| zipfa_fa_tgate_1, zipfa_fa_cpl_1, zipfa_fa_14t_1, zipfa_fa_tfa_1, zipfa_fa_npcmos_1 | see doc/cells.rst | | not drawn yet |

## Use

On a fresh machine, from the repository's root:

    make
    make test

`make` builds every drawn cell into build/gds, extracts it, characterises the extracted netlist
of every drawn cell, static and dynamic, at the three corners of the specification, writes the
LEF, Liberty and Verilog views into build/, and places and routes the ripple block of
doc/block.rst into build/block (`make block` alone). `make test` runs the pytest cases, the keeper
bench of zipfa_fa_zipper_1, the restoring bench of zipfa_fa_multi_1 on its extracted netlist
(`python -m zipfa.restore`), the gate-level simulation and the static timing of the routed block,
and then `signoff run signoff/zipfa.toml`, which also runs the retention bench
(`python -m zipfa.study retention CELL`). `make views` copies
the rebuilt LEF and Liberty over the committed ones in lef/ and lib/, and then rebuilds the
Verilog models, whose specify delays come from the committed typical Liberty, into verilog/.

## Tools

The IHP SG13G2 kit must be installed under `$PDK_ROOT`, with KLayout, ngspice, Magic and Netgen
on the PATH. The ripple block needs OpenROAD-flow-scripts in `$FLOW_HOME` with its ihp-sg13g2
platform, Yosys and OpenROAD on the PATH, and Icarus Verilog for its gate-level simulation. The system Python must be 3.11 or newer. The Python package and its tests run in a
virtual environment in `.venv`, which `make` creates with klayout, numpy, liberty-parser and
pytest from PyPI. The Liberty files are read and written through liberty-parser: the characteriser
reads the kit's units, thresholds and index grids with it, builds its own libraries as its groups,
and reads each written file back before it is saved.

The project also needs `signoff`, the sign-off command of the machine, which judges the layouts,
netlists and views that the project builds. Only a run whose last line is SIGNOFF PASS is
signed off. A run that ends in SIGNOFF OPEN has failed only items that stand in
signoff/pending, the list of every cell, check, spec row and fault that is not met yet.

## Documents

| Document | Contents |
|---|---|
| doc/template.rst | the double-height row template |
| doc/cells.rst | the cells, their circuits and their areas |
| doc/characterisation.rst | corners, arcs, measurements and run count of the Liberty views |
| doc/block.rst | the ripple block, its flow, rail order, gate-level simulation and timing |
| doc/design_review.rst | the review findings on the plan and what covers each |
| doc/ci.rst | stage times of the continuous integration |
