* lemxtalclock bench crystal: 16.000 MHz series resonance, 40 ohm, 7 pF shunt
* Lm = q*rm/(2*pi*fs) and Cm from fs. kick_v is a step in series with the motional arm, which
* rings the arm up without disturbing the circuit's operating point. lm_current starts the arm
* running, in a transient with uic.

.subckt crystal xin xout q=1000 kick_v=0 kick_t=10n lm_current=0
.param fs=16e6 rm=40
.param lm={q*rm/(2*3.14159265*fs)}
.param cm={1/((2*3.14159265*fs)**2*lm)}
rm xin motional1 {rm}
lm motional1 motional2 {lm} ic={lm_current}
cm motional2 motional3 {cm}
vkick motional3 xout pwl(0 0 {kick_t} 0 {kick_t+2n} {kick_v})
c0 xin xout 7p
.ends
