The Tcl characteriser and its deck templates. Not written yet (signoff/pending: plan:view:liberty).
