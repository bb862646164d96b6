* ELECTRODE MODEL OF ANY SERIES RESISTANCE
vel e1 eload 0
rs eload ecdl {resistance}
cdl ecdl e2 150n
rp ecdl e2 1meg
