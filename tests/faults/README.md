# tests/faults

Patches that plant the faults of the plan in a copy of the project, one for each [[fault]] entry of signoff/irv.toml. Each arrives with the part that it tests, and none does yet (signoff/pending, plan:fault rows).
