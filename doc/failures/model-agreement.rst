Model agreement beyond the mean
===============================

The first model agreed with the transistors on the mean VBOOT at 200 uA within 4.5 to 10.2 mV in the sign-off run of 6f0bd1b, but the mean is set by the trip points and would agree for almost any pump. In the same run the model's RUN duty at tt was 27 % against 16.7 and 17.5 % on the extracted core, and RUN stayed high for 18.0 ns against 10.7 to 13.7 ns. Its pump was fitted on ideal phases with a typed-in edge and drive resistance, its ring start and freeze were the phase bench's first and last output edges (4.1 and 0.72 ns at tt), and its supply current came in steps of 10 uA against an idle current of 7 to 15 uA.

Runs of the model bench and of the transistor-level step deck at tt, made while the model was reworked, showed four causes:

- The pump's charge per burst. Driven by the ring and phase generators, the pump core delivers its first packet 1.8 to 2.2 ns after RUN rises, and after RUN falls it delivers the charge of another 2.3 to 3.3 ns. The phase bench's edges describe the drivers alone.
- The pump's line. Near its target the pump's current hardly changes with VBOOT (1.15 mA at 2.134 V and 1.10 mA at 2.266 V with SEL low at tt), so a line through two points there met zero at 8.6 V. Running long, the same pump gives 0.23 mA at 3.24 V, and its open-circuit voltage is 3.51 V.
- The comparator's delays depend on the tap's slope. At the slopes of the regulating loop at tt (1.9 mV/ns rising, 0.39 mV/ns falling) the comparator bench gives 5.07 and 12.5 ns, against 5.70 and 14.5 ns on its standard ramps of 1.3 and 0.25 mV/ns. With the standard delays the model's ripple was 16 mV over the transistors' at tt with SEL high.
- The divider's tap. The speed-up capacitors that hold the tap ratio on a start-up ramp also make the tap follow a fast change of VBOOT at a ratio 15 % above the dc one (0.3395 against 0.2962 with SEL high at tt), relaxing with about 56 ns and 1.5 us; in the loop the tap led the dc ratio by up to 3.2 mV at the end of a burst. The model carries this relaxation in two parts fitted to a step. With the comparator bench's standard delays it moved the ripple at tt with SEL high by less than 0.1 mV, and the comparator's delays at the loop's slopes brought the ripple difference from 16 to 11 mV. With those delays the relaxation is needed: the model bench's model runs, repeated on a copy without it against the transistor runs of the sign-off run of d2aa34c, read a ripple difference of 15.6 mV at tt (81.1 against 65.5 mV with SEL low) where the model with it reads 12.4 mV, against the row's 15 mV.

The first step deck also started VBOOT 1 % under its target, so the droop after the step held the overshoot of a start-up burst from the operating point, which the model and the transistors reach differently (29 mV apart with SEL low at tt). Both step decks now start VBOOT 1 % over the target, so that the pump first runs after the step and both decks reach the step at the same level.

At ff_hot the droop still differs. EN rises 180 ns before the step in the transistor-level step deck, and the comparator's enable leaves the divider tap 6.4 mV over its dc level at the step (with SEL high; 12.9 mV over the reference against 6.1 mV for the dc ratio 130 ns after EN), decaying over microseconds through the divider string. The transistors then trip when VBOOT is 21.6 mV lower than the model does, and the droops differ by 33.2 mV (model bench run at ff_hot on the extracted core before the sign-off run). The same enable edge gives RUN two pulses of 0.4 and 1.1 ns about 9 ns after EN at ff_hot, which lift VBOOT by 14 to 17 mV. A deck with EN high from the operating point finds no initial point ("timestep too small" on slice 0's stage-1 isolation box), and a later step would need microseconds of simulated time. The row model_droop stands in the pending list with these three attempts: the step after a start-up burst, VBOOT started 1 % over the target (kept), and EN high from the operating point.

Fix: the pump bench drives the pump core from the ring and phase generators and takes the burst current at the band's edges, the open-circuit voltage from two running levels, and the start and stop of a burst at the target; the static deck gives the divider's fast and slow ratios and times; the comparator bench runs its ramps at the slopes that the pump and the 200 uA load give; the supply code is floating, 0.5 uA at its finest. The model bench compares mean, ripple, droop, RUN duty and supply current through the step in both ranges, and the project rows model_ripple, model_droop, model_duty and model_supply hold them.
