behavioural loop: tri-state detector, pump, filter, ring and divider as ideal elements
.param vdd=0.7 icp=24u kvco=6e9 f0=2.97e9 N=12 vmid=0.4
V1 vdd 0 {vdd}
Vref ref 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Aref [ref fb] [refd fbd] adc
.model adc adc_bridge(in_low=0.3 in_high=0.4)

Vone one_src 0 0.7
Aone2 [one_src] [one] adc
Aup one refd null rst up upn ff
Adn one fbd null rst dn dnn ff
.model ff d_dff(clk_delay=5e-12 set_delay=5e-12 reset_delay=5e-12)
Aand [up dn] rst and1
.model and1 d_and(rise_delay=80e-12 fall_delay=5e-12)
Adac [up dn] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=0.7 t_rise=10p t_fall=10p)
Bcp 0 vctrl I = {icp}*(v(upa)-v(dna))/{vdd}
R1 vctrl zero 3k
C1 zero 0 70p
C2 vctrl 0 1.5p
Cphi phi 0 1
Bphi 0 phi I = ({f0} + {kvco}*(v(vctrl)-{vmid}))/{N}
Bfb fbsrc 0 V = {vdd}/2*(1+tanh(32*sin(2*pi*v(phi))))
Rfb fbsrc fb 1k
Cfb fb 0 1f
.ic v(vctrl)={vmid} v(zero)={vmid} v(phi)=0.7
.tran 2p 1.5u
.control
run
wrdata bloop.dat v(ref) v(fb) v(vctrl)
echo RUN DONE
.endc
.end
