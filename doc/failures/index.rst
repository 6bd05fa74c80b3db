Design failures
===============

Each note below is a failure met while building the macro, with its cause and fix. The figures in them come from block benches and macro benches on the schematic, run while designing at the corner that the note names.

.. toctree::
   :maxdepth: 1

   01-supply-ports-past-hundred
   02-cosim-time-reversal
   03-coarse-time-step
   04-timer-bias-current
   05-ladder-tree
   06-regular-vt-gates
   07-boost-bottom-floating
   08-switch-gate-drain-stress
   09-long-channel-delay
   10-switched-well
   11-cascode-stress
   12-preamp-gain
   13-mirror-fingers
   14-latch-early-decision
   15-metastable-operating-point
   16-comparator-bench-offset
   17-ngspice-comparisons
   18-noise-save
   19-timer-first-delay
   20-force-width
   21-delay-setting-dropout
   22-delay-overhead
   23-reset-map-unknown
   24-reset-at-time-zero
   25-exact-ties
   26-early-decision-not-caught
   27-cosim-wide-ports
   28-cosim-double-step
   29-klu-noise
   30-power-arithmetic
   31-goal-on-a-bench-figure
   32-mim-ramp-corner
   33-regular-vt-trip
   34-units-recharged-through-gates
   35-step-clock-width
   40-comparator-on-top-plate
   41-cascode-junction
   42-cascode-well-forward
   43-deep-well-diode-stall
   44-well-lifts-gate-at-ramp
   45-boost-bottom-delay
   46-probe-clock-skew
   48-switch-pin-order
   49-ladder-resized-under-layout
   50-bus-beside-dummy-caps
   51-via-landing-pads
   52-gate-contact-near-tap
   53-top-plate-parasitic
   54-labels-off-their-metal
   56-tap-selector-cost
   57-receiver-timing-large-step
   58-loose-charge-tolerance
   59-top-plate-attenuation
   60-supply-ringing-cost
   61-sign-off-cpu-budget
   62-cpu-report-fault-logs
   63-model-reset-without-edge
   64-model-weights-reference-drift
   65-flow-setup-slow-corner
   66-logic-fault-hidden-by-exit-status
   67-model-reader-corner-line
   68-memory-bench-metastable-start
   69-dc-inputs-one-set
   70-xspice-instance-connections
   71-timeout-follows-r-cox
   72-step-clock-at-the-rc-crossing
   73-power-parts-cpu
   74-quiet-part-start
   75-last-decision-turned-by-the-time-step
   76-settling-trip-crowbar
   77-timeout-trip-balance
   78-delay-zero-kept-through-the-recoding
   79-step-count-at-the-bench-edges
   80-memory-bench-step-at-release
   81-event-driven-state-between-runs
   82-line-delays-spread-the-time-points
   83-step-set-at-the-comparator-clock
   84-step-clear-three-cuts
   85-ckc-latch-held-at-balance
   86-power-part-at-trtol-one
