* trim code 16 from the tester
vtrim4 trim4_s 0 {vdd}
vtrim3 trim3_s 0 0
vtrim2 trim2_s 0 0
vtrim1 trim1_s 0 0
vtrim0 trim0_s 0 0
