# char

The characteriser will stand here: Tcl that runs ngspice on the netlists written by `signoff extract` and writes the Liberty files in lib/. It is not written yet (signoff/pending, plan:view:liberty).
