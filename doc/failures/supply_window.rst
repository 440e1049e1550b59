Final VREF of the supply-order and ramp benches
===============================================

The supply-order and ramp benches judge READY against VREF's band around
its final value, which they took as VREF averaged over the last whole
auto-zero period of the run. In the CI run at commit 62a5e07 the supply_late
bench failed at tt: the run ended one period after the wake, so that period
was also the first after it, still settling, and its average (1.0416 V)
left the end of the run outside the band. The rows were then narrowed to
ss_cold and ff_hot, where the same post gave figures, but there too the
last whole period of the ramp_1us and supply_late runs was the first after
the wake: 1.0417 V against 1.0458 V settled at ss_cold, 0.4 % low, close to
the 0.5 % band itself (signoff sim at commit d4d7026).

Fix: the final value is the last whole period only where it follows
another whole period of the same length, else the post fails
(benches/post/supply.py, tests/test_supply.py); supply_late runs to 230 us
and ramp_1us to 110 us, and the supply-order rows hold at all three
corners again. With the settled value READY follows VREF by 6.18 us at
ss_cold on both benches, against 5.15 us before.
