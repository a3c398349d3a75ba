* Three analyses of an RC, each after its step marker
v1 in 0 pulse(0 1 0 1n 1n 1u 2u)
r1 in out 1k
c1 out 0 1p

.control
echo uxtri step 1
op
echo uxtri step 2
tran 0.1n 20n
echo uxtri step 3
dc v1 0 1 0.5
.endc
.end
