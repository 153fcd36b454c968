# tests/faults

Patches that plant the faults of the plan in a copy of the project, one for each [[fault]] entry of signoff/irv.toml. The whole sign-off run applies each with `patch -p1`, runs its build line and requires the named check to fail. Each patch begins with lines saying that it is a deliberate test bug.

| patch                    | change                                                        | must fail                  |
|--------------------------|---------------------------------------------------------------|----------------------------|
| lsup_input_on_vddh.patch | irv_lsup_1's input inverter and island tied to VDDH           | spec:lsup_static_high      |
| lsup_no_leaker.patch     | the leaker MPL removed from irv_lsup_1's schematic and layout | spec:lsup_off_default      |

A patch is made with `git diff` against the finished cell, so it must be made again whenever layout/irv_lsup_1.tcl or xschem/irv_lsup_1.sch changes. The faults of cells not drawn yet stand in signoff/pending as plan:fault rows.
