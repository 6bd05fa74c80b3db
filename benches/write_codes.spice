* Waveforms for the conversion figures
.control
let clk = v(clk)
let inp = v(inp_src)
let inn = v(inn_src)
let done = v(done)
let dout0 = v(dout0)
let dout1 = v(dout1)
let dout2 = v(dout2)
let dout3 = v(dout3)
let dout4 = v(dout4)
let dout5 = v(dout5)
let dout6 = v(dout6)
let dout7 = v(dout7)
let dout8 = v(dout8)
let dout9 = v(dout9)
set wr_singlescale
set wr_vecnames
wrdata codes.txt clk inp inn done dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9

* report the simulator's own time and step counts
rusage all
.endc
