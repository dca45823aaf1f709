* tt wload=2.0
