.subckt lofas_dac top_p top_n bp0 bp1 bp2 bp3 bp4 bp5 bp6 bn0 bn1 bn2 bn3 bn4 bn5 bn6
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

* dummy ring, plates shorted
xcd0 top_p top_p cap_cmim w=10u l=10u
xcd1 top_p top_p cap_cmim w=10u l=10u
xcd2 top_p top_p cap_cmim w=10u l=10u
xcd3 top_p top_p cap_cmim w=10u l=10u
xcd4 top_n top_n cap_cmim w=10u l=10u
xcd5 top_n top_n cap_cmim w=10u l=10u
xcd6 top_n top_n cap_cmim w=10u l=10u
xcd7 top_n top_n cap_cmim w=10u l=10u
.ends lofas_dac
