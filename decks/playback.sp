* Uxtri playback of the fitted methods for {kit} at {corner}
.temp {temp}
.param vdd={vdd} t0=10p lfrom=0 lto='vdd' direction=1
.param nvt=0.3 nkp=1e-4 pvt=-0.3 pkp=1e-4 cfc=1f cfkc=1f
.param llr=1k llc=1f lsr=1k lsc=1f lsd=0 sci=1e-4 scc=1f sckc=1f

* Closed form: level-1 devices with the fitted Vt0 and KP = beta at W = L. TNOM is the session
* temperature, because level 1 scales KP and VTO away from TNOM.
.model uxtri_n nmos level=1 vto='nvt' kp='nkp' lambda=0 tnom={temp}
.model uxtri_p pmos level=1 vto='pvt' kp='pkp' lambda=0 tnom={temp}
vpb pb_vp 0 'vdd'
vgn pb_gn 0 pwl(0 0 't0' 0 't0+1f' 'vdd')
vgp pb_gp 0 pwl(0 'vdd' 't0' 'vdd' 't0+1f' 0)
mcfn pb_cfn pb_gn 0 0 uxtri_n w=1u l=1u
ccfn pb_cfn 0 'cfc'
mcfkn pb_cfkn pb_gn 0 0 uxtri_n w=1u l=1u
ccfkn pb_cfkn 0 'cfkc'
mcfp pb_cfp pb_gp pb_vp pb_vp uxtri_p w=1u l=1u
ccfp pb_cfp 0 'cfc'
mcfkp pb_cfkp pb_gp pb_vp pb_vp uxtri_p w=1u l=1u
ccfkp pb_cfkp 0 'cfkc'

* the same devices at |Vgs| = |Vds| = VDD
vchn pb_dn 0 'vdd'
mchn pb_dn pb_dn 0 0 uxtri_n w=1u l=1u
vchp pb_dp 0 0
mchp pb_dp pb_dp pb_vp pb_vp uxtri_p w=1u l=1u

* Load line: a step through R / ln 2 into C_int + C_load, which crosses 50% after R (C_int + C_load)
vll pb_lls 0 pwl(0 'lfrom' 't0' 'lfrom' 't0+1f' 'lto')
rll pb_lls pb_ll 'llr/ln(2)'
cll pb_ll 0 'llc'

* Line with a slew term: the step comes R C_int + s S_in late and charges C_load alone
vls pb_lss 0 pwl(0 'lfrom' 't0+lsd' 'lfrom' 't0+lsd+1f' 'lto')
rls pb_lss pb_ls 'lsr/ln(2)'
cls pb_ls 0 'lsc'

* Switching charge: I_on - I_off moves C_L across the whole swing
isc 0 pb_sc pwl(0 0 't0' 0 't0+1f' 'sci*direction')
csc pb_sc 0 'scc'
isk 0 pb_sk pwl(0 0 't0' 0 't0+1f' 'sci*direction')
csk pb_sk 0 'sckc'

.ic v(pb_cfn)='vdd' v(pb_cfkn)='vdd' v(pb_cfp)=0 v(pb_cfkp)=0 v(pb_sc)='lfrom' v(pb_sk)='lfrom'

.control
set num_threads=1
set numdgt=10
{steps}
.endc
.end
