Shadow register netlist, reference model, OpenROAD and OpenSTA scripts. Not written yet (signoff/pending: plan:block:*).
