# Rule line fixtures

The `.rules` and `.rc` files here were copied unchanged from `build/rules`
after a run of `make rules` (with `PDK_ROOT=/opt/pdk`) in the repository
root on 2026-12-25, at commit 91f92c3 with uncommitted changes, on the cells
built in `build/gds`. `tests/rulereport.test` reads them as
`checks/rules.tcl` would. The four cells were chosen for the forms of line
they hold, as listed in the table below.

| cell | lines of note |
|---|---|
| `pair_s` | LU.b and two wide-line rules with a figure |
| `ring_sub_l` | LU.b at its limit (margin 0.000), no shape near a wide line |
| `mirror_m` | LU.b n/a (no N+ Activ outside an n-well) |
| `npn_s` | the least wide-line margin on Metal2 (M2.e), none near on Metal3 |
