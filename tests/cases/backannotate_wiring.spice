cwire0 base gnd 2f
cwire1 emit gnd 2f
