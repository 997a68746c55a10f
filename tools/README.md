Contention estimator, supply-domain check and Liberty-to-Verilog generator. Not written yet (signoff/pending: plan:study:contention_estimator, plan:tool:domaincheck, plan:view:verilog).
