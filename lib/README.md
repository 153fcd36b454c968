# lib

Liberty files, one for each cell set and corner (irv_central_CORNER.lib and irv_CORNER.lib), written by char/. None exists yet (signoff/pending, plan:view:liberty).
