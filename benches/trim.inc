* RC trim code as static inputs

* Split the corner's code into its three bits.
.param trim0 = {trim - 2*floor(trim/2)}
.param trim1 = {floor(trim/2) - 2*floor(trim/4)}
.param trim2 = {floor(trim/4)}

Vtrim0 TRIM0 0 {vdd*trim0}
Vtrim1 TRIM1 0 {vdd*trim1}
Vtrim2 TRIM2 0 {vdd*trim2}
