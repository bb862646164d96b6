* ELECTRODE MODEL
vel e1 eload 0
rs eload ecdl 3k
cdl ecdl e2 150n
rp ecdl e2 1meg
