Liberty of ivlsreg at the three corners of the corner table, written by the characteriser in char/. Not written yet (signoff/pending: plan:view:liberty).
