* board references, each behind 100 ohm with 100 nF at its pin
vrefp refp_src 0 1.3
rrefp refp_src refp 100
crefp refp 0 100n
vrefn refn_src 0 0.5
rrefn refn_src refn 100
crefn refn 0 100n
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
cvcm vcm 0 100n
