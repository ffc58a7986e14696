* Differential bottom-plate sampler

.subckt snotrack_sampler inp inn ap an xp xn phi1 phi1b vdd vss

* bootstrapped input switches
xswitchp inp ap phi1 phi1b vdd vss snotrack_bootstrap
xswitchn inn an phi1 phi1b vdd vss snotrack_bootstrap

* sampling capacitors, 0.6 pF each for the noise budget
xcsp xp ap cap_cmim w=20u l=20u
xcsn xn an cap_cmim w=20u l=20u

* feedthrough replicas
* Each replica is an S1 held off and fed from the opposite input, so the drain-source
* coupling of the open switches cancels differentially in hold.
xdummyp inn vss ap vss sg13_lv_nmos w=10u l=0.13u ng=4
xdummyn inp vss an vss sg13_lv_nmos w=10u l=0.13u ng=4

.ends snotrack_sampler
