.subckt lofas_dac top_p top_n bp0 bp1 bp2 bp3 bp4 bp5 bp6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 vss
* unit: one 10 x 10 um cap_cmim, 150 fF, so kT/C and matching fit the budget
* separate instances so each unit draws its own mismatch
xcp0 top_p bp0 cap_cmim w=10u l=10u
xcp1 top_p bp1 cap_cmim w=10u l=10u
xcp2 top_p bp2 cap_cmim w=10u l=10u
xcp3 top_p bp3 cap_cmim w=10u l=10u
xcp4 top_p bp4 cap_cmim w=10u l=10u
xcp5 top_p bp5 cap_cmim w=10u l=10u
xcp6 top_p bp6 cap_cmim w=10u l=10u
xcn0 top_n bn0 cap_cmim w=10u l=10u
xcn1 top_n bn1 cap_cmim w=10u l=10u
xcn2 top_n bn2 cap_cmim w=10u l=10u
xcn3 top_n bn3 cap_cmim w=10u l=10u
xcn4 top_n bn4 cap_cmim w=10u l=10u
xcn5 top_n bn5 cap_cmim w=10u l=10u
xcn6 top_n bn6 cap_cmim w=10u l=10u

* dummies: a ring of 20 and one at the centre of the core, both plates on vss;
* lvs drops them as shorted, so they are listed for the layout only
xcd0 vss vss cap_cmim w=10u l=10u
xcd1 vss vss cap_cmim w=10u l=10u
xcd2 vss vss cap_cmim w=10u l=10u
xcd3 vss vss cap_cmim w=10u l=10u
xcd4 vss vss cap_cmim w=10u l=10u
xcd5 vss vss cap_cmim w=10u l=10u
xcd6 vss vss cap_cmim w=10u l=10u
xcd7 vss vss cap_cmim w=10u l=10u
xcd8 vss vss cap_cmim w=10u l=10u
xcd9 vss vss cap_cmim w=10u l=10u
xcd10 vss vss cap_cmim w=10u l=10u
xcd11 vss vss cap_cmim w=10u l=10u
xcd12 vss vss cap_cmim w=10u l=10u
xcd13 vss vss cap_cmim w=10u l=10u
xcd14 vss vss cap_cmim w=10u l=10u
xcd15 vss vss cap_cmim w=10u l=10u
xcd16 vss vss cap_cmim w=10u l=10u
xcd17 vss vss cap_cmim w=10u l=10u
xcd18 vss vss cap_cmim w=10u l=10u
xcd19 vss vss cap_cmim w=10u l=10u
xcd20 vss vss cap_cmim w=10u l=10u
.ends lofas_dac
