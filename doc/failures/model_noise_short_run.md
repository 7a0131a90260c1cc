# The model's OTA noise on a short run

The model draws OTA noise as seeded Gaussian noise shaped in the frequency domain to the input-referred density of
the .noise run, plus a white floor that makes its variance equal to the sampled noise of the same run
(gazdel/model.py, ota_noise). Its first version took the density at each bin's frequency and weighted it by the
bin's width. On the convert bench's 288 periods a bin is 889 Hz wide, and the DC bin took the density at the first
measured frequency, 1 Hz, where OTA1's flicker noise is largest, for all of its width. The shaped part then held more
than the whole sampled noise, and ones_density stopped with "the OTA's density holds more than noise_sampled_v2" at
tt, on the first convert run with the model (2026-12-24, outside CI).

Fix: each bin now takes the density integrated over its own width (_bin_powers), and the DC bin holds what lies
between the first measured frequency and half a bin; noise below the first measured frequency is left out, as a run
of that length would see it as a slow drift. On the tone runs of 2^16 periods the peak SNDR at tt was 72.35 dB
before the change and 72.27 dB after it (model bench at tt, 2026-12-24), about the standard error of that figure over
noise realizations (0.17 dB at tt); the model's density at 0.5 V came out at 0.6211 against the transistors' 0.6250.
