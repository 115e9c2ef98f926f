* SOURCE IMPEDANCES, REFERENCE AND LOAD
rp psrc inp 50
rn nsrc inn 50
rr rsrc ref 50
rg gsrc g20 50
re esrc en 50
vr rsrc 0 {vref}
cl out 0 {cload}
