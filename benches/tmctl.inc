* tester and test-mode controller, co-simulated in Icarus
* The bench sets two commands (0 normal, 1 outp, 2 outn, 3 bias monitor) and
* their times, ta and tb.
.param cmda=1 cmdb=2 ta=0.1u tb=1 rtest=1e12

* reset, low from 20 to 100 ns
Vrst rsta 0 pwl(0 {dvdd} 20n {dvdd} 21n 0 100n 0 101n {dvdd})

* command bits
.param cmda0={cmda-2*floor(cmda/2)} cmda1={floor(cmda/2)}
.param cmdb0={cmdb-2*floor(cmdb/2)} cmdb1={floor(cmdb/2)}
Vcmd0 cmd0a 0 pwl(0 0 {ta} 0 {ta+1n} {dvdd*cmda0} {tb} {dvdd*cmda0} {tb+1n} {dvdd*cmdb0})
Vcmd1 cmd1a 0 pwl(0 0 {ta} 0 {ta+1n} {dvdd*cmda1} {tb} {dvdd*cmda1} {tb+1n} {dvdd*cmdb1})

* 50 MHz clock, gated: it runs for 3.4 us after ta (key and a word) and 1.2 us
* after tb (a word). The clock stays digital, so only the few output edges cost
* analog time steps.
Vosc osccntl 0 1
Aosc osccntl clkfree oscillator
.model oscillator d_osc(cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=0 rise_delay=0.1n fall_delay=0.1n)
Vgate gatea 0 pwl(0 0 {ta} 0 {ta+1n} {dvdd} {ta+3.4u} {dvdd} {ta+3.401u} 0 {tb} 0 {tb+1n} {dvdd} {tb+1.2u} {dvdd} {tb+1.201u} 0)

* into the digital domain
* One threshold: between two, the bridge passes an unknown, and 0, x, 1 is two
* rising edges in Icarus.
Abridge [rsta cmd0a cmd1a gatea] [rstd cmd0d cmd1d gated] todigital
.model todigital adc_bridge(in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=0.1n fall_delay=0.1n)
Aclock [clkfree gated] clkd clockgate
.model clockgate d_and(rise_delay=0.1n fall_delay=0.1n)

* tester and tmctl; a vector's first node is its top bit
Atester [cmd1d cmd0d rstd clkd] [s1d s0d aed tsd] tester
.model tester d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/tmctl_tester.vvp"]

* outputs to the level shifters with the standard cells' edges
Aout [tsd aed s0d s1d] [tsa aea s0a s1a] toanalog
.model toanalog dac_bridge(out_low=0 out_high={dvdd} out_undef=0 t_rise=0.2n t_fall=0.2n)
Rtsc tsa tm_short 100
Raec aea atb_en 100
Rs0c s0a atb_sel0 100
Rs1c s1a atb_sel1 100
