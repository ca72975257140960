* Behavioural model of dll500_line for the line bench's own tests
* Each stage slews its outputs towards the rail that its inputs select, with a
* current of gain * (VCN - 0.4 V), so a stage delays by C * VDD / 2 over that current.
* Below VCN = cliff, stage 3 has a fiftieth of that current and passes no edge.
.param gain=72u cliff=0

.subckt model_stage inp inn outp outn vcn vdd vss weak_below=0
Bp vss outp i = {gain} * max(v(vcn) - 0.4, 1e-4) * (0.02 + 0.98 * u(v(vcn) - {weak_below})) * tanh(10 * (v(vdd) * 0.5 * (1 + tanh(20 * (v(inp) - v(inn)))) - v(outp)))
Bn vss outn i = {gain} * max(v(vcn) - 0.4, 1e-4) * (0.02 + 0.98 * u(v(vcn) - {weak_below})) * tanh(10 * (v(vdd) * 0.5 * (1 - tanh(20 * (v(inp) - v(inn)))) - v(outn)))
Cp outp vss 2f
Cn outn vss 2f
.ends

.subckt dll500_line inp inn vcn vdd vss fp fn tp0 tn0 tp1 tn1 tp2 tn2 tp3 tn3 tp4 tn4 tp5 tn5 tp6 tn6 tp7 tn7 tp8 tn8
xdf inp inn fp fn vcn vdd vss model_stage
xs0 fp fn tp0 tn0 vcn vdd vss model_stage
xs1 tp0 tn0 tp1 tn1 vcn vdd vss model_stage
xs2 tp1 tn1 tp2 tn2 vcn vdd vss model_stage
xs3 tp2 tn2 tp3 tn3 vcn vdd vss model_stage weak_below={cliff}
xs4 tp3 tn3 tp4 tn4 vcn vdd vss model_stage
xs5 tp4 tn4 tp5 tn5 vcn vdd vss model_stage
xs6 tp5 tn5 tp6 tn6 vcn vdd vss model_stage
xs7 tp6 tn6 tp7 tn7 vcn vdd vss model_stage
xs8 tp7 tn7 tp8 tn8 vcn vdd vss model_stage
xde tp8 tn8 edp edn vcn vdd vss model_stage
.ends
