# CTIA amplifier datasheet for CACE

name: ota
description: CTIA amplifier, a two-stage Miller OTA with its own beta-multiplier bias and start-up, for CL = 2 pF
PDK: sky130A
cace_format: 5.2

paths:
  root: ..
  schematic: xschem
  layout: build/gds
  netlist: build/cace
  templates: cace/templates
  scripts: cace/scripts
  documentation: build/cace/documentation
  runs: build/cace/runs

pins:
  vdd:
    description: supply, 1.62 to 1.98 V
    type: power
    direction: inout
    Vmin: 1.62
    Vmax: 1.98
  vss:
    description: ground
    type: ground
    direction: inout
  inp:
    description: non-inverting input, the CTIA reference (0.3 V)
    type: signal
    direction: input
  inn:
    description: inverting input, the integrating node
    type: signal
    direction: input
  out:
    description: output, loaded by 2 pF
    type: signal
    direction: output

# A corner sets the process, supply, temperature and passive case together, as sign-off does.
# Each template includes the corner's header, copied from the sign-off run.
default_conditions:
  corner:
    display: Corner
    description: process, supply, temperature and resistor and capacitor case of signoff/ota.limits.toml
    note: the case of each corner is listed under corners
    enumerate: [tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_low, ss_cold_lowrc, ff_hot_highrc]

# CACE reads no such table, and the datasheet's test holds it to the specification's corners
corners:
  tt: {process: tt, vdd: 1.8, temperature: 27, resistors: typical, capacitors: typical, cl: 2.0e-12, vref: 0.3}
  ss_cold: {process: ss, vdd: 1.62, temperature: -40, resistors: high, capacitors: high, cl: 2.0e-12, vref: 0.3}
  ss_hot: {process: ss, vdd: 1.62, temperature: 85, resistors: high, capacitors: high, cl: 2.0e-12, vref: 0.3}
  ff_cold: {process: ff, vdd: 1.98, temperature: -40, resistors: low, capacitors: low, cl: 2.0e-12, vref: 0.3}
  ff_hot: {process: ff, vdd: 1.98, temperature: 85, resistors: low, capacitors: low, cl: 2.0e-12, vref: 0.3}
  ff_hot_low: {process: ff, vdd: 1.62, temperature: 85, resistors: low, capacitors: low, cl: 2.0e-12, vref: 0.3}
  ss_cold_lowrc: {process: ss, vdd: 1.62, temperature: -40, resistors: low, capacitors: low, cl: 2.0e-12, vref: 0.3}
  ff_hot_highrc: {process: ff, vdd: 1.98, temperature: 85, resistors: high, capacitors: high, cl: 2.0e-12, vref: 0.3}

# One parameter for each bench of signoff/ota.toml. Each result under it is one row of
# signoff/ota.limits.toml, named as the row, with the row's limits and unit. A stretch row gates
# nothing, so its limits carry fail: false. CACE scales a limit by its unit's prefix before it
# compares, so the templates echo every figure in SI units, although the benches print it in the
# row's unit.
parameters:
  op:
    display: Operating point
    description: unity feedback at vref, operating point (benches/op.sch)
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        variables: [supply_current]
        spiceinit_path: build/cace/spiceinit
    spec:
      supply_current:
        display: Supply current
        description: total supply current including bias and start-up
        figure: op.idd_ua
        unit: uA
        maximum: {value: 6}

  loop:
    display: Loop gain
    description: unity feedback with CL on out and a loop-gain probe at the output (benches/loop.sch)
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        variables: [gain, ugf, phase_margin]
        spiceinit_path: build/cace/spiceinit
    spec:
      gain:
        display: DC gain
        description: open-loop DC gain
        figure: loop.gain_db
        unit: dB
        minimum: {value: 70}
      ugf:
        display: Unity-gain frequency
        description: unity-gain frequency
        figure: loop.ugf_khz
        unit: kHz
        minimum: {value: 500}
      phase_margin:
        display: Phase margin
        description: phase margin from a loop-gain probe in unity feedback
        figure: loop.pm_deg
        unit: deg
        minimum: {value: 55}

  noise:
    display: Input noise
    description: unity feedback, .noise referred to the input source (benches/noise.sch)
    tool:
      ngspice:
        template: noise.sch
        format: ascii
        suffix: .data
        variables: [noise, noise_low]
        spiceinit_path: build/cace/spiceinit
    spec:
      noise:
        display: Input noise at 1 kHz
        description: input-referred noise at 1 kHz from .noise
        figure: noise.en_1k_nv
        unit: nV/rtHz
        maximum: {value: 150}
      noise_low:
        display: Input noise at 1 kHz (stretch)
        description: input-referred noise at 1 kHz from .noise
        figure: noise.en_1k_nv
        unit: nV/rtHz
        stretch: true
        maximum: {value: 100, fail: false}

  startup:
    display: Start-up
    description: supply ramp from zero with every node at zero (benches/startup.sch)
    tool:
      ngspice:
        template: startup.sch
        format: ascii
        suffix: .data
        variables: [startup]
        spiceinit_path: build/cace/spiceinit
    spec:
      startup:
        display: Reference current after start-up
        description: reference current after a supply ramp from zero, over its .op value
        figure: startup.iref_ratio
        minimum: {value: 0.95}
        maximum: {value: 1.05}

  # Thirty fixed-seed mismatch samples at tt, collated into one result whose sigma
  # cace/scripts/offset_sigma.py computes
  offset:
    display: Input offset
    description: unity feedback, operating point under mismatch (benches/offset.sch)
    tool:
      ngspice:
        template: offset.sch
        format: ascii
        suffix: .data
        collate: seed
        variables: [vos]
        script: offset_sigma.py
        script_variables: [offset]
        spiceinit_path: build/cace/spiceinit
    conditions:
      corner:
        enumerate: [tt]
      seed:
        display: Mismatch seed
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27,
                    28, 29, 30]
    spec:
      offset:
        display: Input offset sigma
        description: input offset, sigma over fixed-seed mismatch samples
        figure: offset.vos_mv
        samples: 30
        statistic: sigma
        unit: mV
        maximum: {value: 1}

  cmrr:
    display: Common-mode rejection
    description: AC on both inputs against AC on one (benches/cmrr.sch)
    tool:
      ngspice:
        template: cmrr.sch
        format: ascii
        suffix: .data
        variables: [cmrr]
        spiceinit_path: build/cace/spiceinit
    spec:
      cmrr:
        display: CMRR (stretch)
        description: common-mode rejection at 1 Hz
        figure: cmrr.cmrr_db
        unit: dB
        stretch: true
        minimum: {value: 80, fail: false}

  psrr:
    display: Supply rejection
    description: AC on vdd in unity feedback (benches/psrr.sch)
    tool:
      ngspice:
        template: psrr.sch
        format: ascii
        suffix: .data
        variables: [psrr]
        spiceinit_path: build/cace/spiceinit
    spec:
      psrr:
        display: PSRR at 1 kHz (stretch)
        description: supply rejection at 1 kHz
        figure: psrr.psrr_1k_db
        unit: dB
        stretch: true
        minimum: {value: 60, fail: false}

  slew:
    display: Slew rate
    description: large step in unity feedback, each edge from a settled operating point (benches/slew.sch)
    tool:
      ngspice:
        template: slew.sch
        format: ascii
        suffix: .data
        variables: [slew_rise, slew_fall]
        spiceinit_path: build/cace/spiceinit
    spec:
      slew_rise:
        display: Rising slew rate (stretch)
        description: rising slew rate, 20 to 80 %
        figure: slew.rise_vus
        unit: V/us
        stretch: true
        minimum: {value: 0.01, fail: false}
      slew_fall:
        display: Falling slew rate (stretch)
        description: falling slew rate, 80 to 20 %
        figure: slew.fall_vus
        unit: V/us
        stretch: true
        minimum: {value: 0.01, fail: false}

  bias:
    display: Bias line regulation
    description: operating points at 1.62 and 1.98 V (benches/bias.sch)
    tool:
      ngspice:
        template: bias.sch
        format: ascii
        suffix: .data
        variables: [bias_line]
        spiceinit_path: build/cace/spiceinit
    spec:
      bias_line:
        display: Reference current per volt (stretch)
        description: reference current change per volt of supply
        figure: bias.iref_line_nav
        unit: nA/V
        stretch: true
        typical: {value: any}

# Rows whose figures the bench runner computes in Python from the op bench's device table, or
# reads from the layout. CACE does not simulate them, and the datasheet takes them from the
# sign-off run.
signoff_rows:
  weak_inversion:
    display: Least gm/ID
    description: least gm/ID over every biased device
    bench: op
    figure: op.gmid_min
    unit: S/A
    corners: [tt]
    minimum: {value: 20}
  saturation:
    display: Least |VDS|/UT
    description: least |VDS|/UT over every biased device
    bench: op
    figure: op.vds_ut_min
    minimum: {value: 3}
  width:
    display: Block width (stretch)
    description: fits two 17 um columns
    bench: layout
    figure: ota.width_um
    unit: um
    stretch: true
    maximum: {value: 34, fail: false}
