* TRIM REGISTER
* Static bits at vccd level through the register's 1k output. Code 4 is the untrimmed setting;
* --at trim_code=N sets another.
.param trim_code=4
Vtrim0 trim0_source 0 {vdd_dig * (trim_code - 2 * floor(trim_code / 2))}
Rtrim0 trim0_source tau_trim0 1k
Vtrim1 trim1_source 0 {vdd_dig * (floor(trim_code / 2) - 2 * floor(trim_code / 4))}
Rtrim1 trim1_source tau_trim1 1k
Vtrim2 trim2_source 0 {vdd_dig * floor(trim_code / 4)}
Rtrim2 trim2_source tau_trim2 1k
