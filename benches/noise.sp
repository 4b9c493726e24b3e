Vouqa input-referred noise, core, gm-C and DAC frozen between pulses

* DAC frozen with the clock high (pulse off) after a one
Vck ck 0 {vdd}
Vq qd 0 {vdd}
Vqb qbd 0 0
Xdac vdd 0 vrefp vrefn ck qd qbd dacp dacn dzp dzn vouqa_dac

.include benches/open_loop.inc

.control
if $nulled = 0
  echo "error: operating point outside the swing window, no figures"
  quit
end

* An estimate, because ngspice has no periodic noise analysis for the clocked loop.
* ngspice's own inoise_total reads several percent high where the spectrum rises, so the
* spectral plot (the one before the totals) goes to noise_split.py, which integrates it.
set filetype=ascii
noise v(outp,outn) vd dec 50 10k 1meg 1
setplot previous
write noise_spectra.raw
.endc
.end
