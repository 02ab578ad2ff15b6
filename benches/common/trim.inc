* TRIM at the code of the 10 MHz setting
* The period search at 27 C, 1.8 V finds code 3 on slow transistors, 7 on
* typical and 12 on fast ones with the extracted core, so a die of each corner
* runs at its own code. The supply tells the three corners apart.
.param trim_code={vdd < 1.7 ? 3 : (vdd > 1.9 ? 12 : 7)}
.param trim3={floor(trim_code/8)}
.param trim2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim0={trim_code - 2*floor(trim_code/2)}
