* ss wload=2.0
