// ---------------------------------------------------------------------------
// power.rs: internal energy of events, and input and output groups
// ---------------------------------------------------------------------------

use std::collections::BTreeMap;

use anyhow::{Context, Result, bail};

use crate::data::axis;
use crate::data::header::Header;
use crate::data::raw::{InputEnergy, OutputLevels, Point, RawCell};
pub use crate::simulation::measure::check_rest;

/// Levels of every pin of a settled state, inputs and outputs.
pub type State = BTreeMap<String, u8>;

/// Settled VPWR current of a state, amps.
pub type Leakage<'a> = &'a dyn Fn(&State) -> Result<f64>;

/// Joules in one unit of the library's energy: voltage_unit times
/// capacitive_load_unit.
pub fn energy_unit(header: &Header) -> f64 {
    header.voltage_unit.si * header.capacitive_load_unit.si
}

/// The last level that the phases give each input.
pub fn input_levels(phases: &[BTreeMap<String, u8>]) -> State {
    let mut levels = State::new();
    for phase in phases {
        levels.extend(phase.iter().map(|(pin, level)| (pin.clone(), *level)));
    }
    levels
}

/// The inputs as the phases leave them and the outputs as measured before
/// the event.
pub fn state_before(phases: &[BTreeMap<String, u8>], outputs: &[OutputLevels], vdd: f64) -> State {
    let mut state = input_levels(phases);
    for output in outputs {
        state.insert(output.pin.clone(), u8::from(output.before > 0.5 * vdd));
    }
    state
}

/// The state after an edge's event: the inputs as the phases leave them with
/// the event pin moved, and the outputs as measured at the run's t1.
pub fn state_after(phases: &[BTreeMap<String, u8>], event_pin: &str, event_rise: bool, outputs: &[OutputLevels], vdd: f64) -> State {
    let mut state = input_levels(phases);
    state.insert(event_pin.to_string(), u8::from(event_rise));
    for output in outputs {
        state.insert(output.pin.clone(), u8::from(output.end > 0.5 * vdd));
    }
    state
}

/// The settled VPWR current of a state of the cell, from its leakage run
/// with the same input and output levels.
pub fn leakage_lookup(raw: &RawCell) -> impl Fn(&State) -> Result<f64> + '_ {
    move |state: &State| {
        let level = |volts: f64| u8::from(volts > 0.5 * raw.vdd);
        let found: Vec<_> = raw
            .leakage
            .iter()
            .filter(|l| {
                l.inputs.iter().all(|(pin, value)| state.get(pin) == Some(value))
                    && l.outputs.iter().all(|(pin, volts)| state.get(pin) == Some(&level(*volts)))
            })
            .collect();
        match found.as_slice() {
            [one] => Ok(one.vpwr),
            [] => bail!("{}: no leakage state has {state:?}", raw.cell),
            _ => bail!("{}: {} leakage states have {state:?}", raw.cell, found.len()),
        }
    }
}

/// Energy drawn from VPWR over the window, joules.
pub fn supply_energy(vdd: f64, point: &Point) -> f64 {
    vdd * point.supply_charge
}

/// Outputs that moved by more than half of VDD over the event.
pub fn switched(vdd: f64, point: &Point) -> usize {
    point.outputs.iter().filter(|o| o.switched(vdd)).count()
}

/// Internal energy of one point, joules: the supply's energy over the window,
/// less leakage over it, less the charge that went into the load of each
/// output that rose (its load times its level where the window ends).
pub fn internal_energy(vdd: f64, capacitance: f64, point: &Point, leakage_current: f64) -> Result<f64> {
    if point.outputs.is_empty() {
        bail!("slew {} load {}: no output levels in the raw results", point.slew, point.load);
    }
    let window = point.window_end - point.tpre;
    if !(window > 0.0) || !point.supply_charge.is_finite() {
        bail!("slew {} load {}: no energy window ({window:e} s) or supply charge", point.slew, point.load);
    }
    let loads: f64 = point.outputs.iter().filter(|o| o.rose(vdd)).map(|o| capacitance * vdd * o.window_end).sum();
    Ok(supply_energy(vdd, point) - vdd * leakage_current * window - loads)
}

/// One input's internal energy in states where no output moves, joules, at
/// each slew of its index: the mean over its states.
#[derive(Debug, Clone, PartialEq)]
pub struct InputGroup {
    pub pin: String,
    pub slews: Vec<f64>,
    pub rise: Vec<f64>,
    pub fall: Vec<f64>,
}

impl InputGroup {
    /// The rise or fall energy at a slew of the index.
    pub fn at(&self, slew: f64, rise: bool) -> Result<f64> {
        let k = axis::position(&self.slews, slew).with_context(|| format!("{}: slew {slew} is not on its power index {:?}", self.pin, self.slews))?;
        Ok(if rise { self.rise[k] } else { self.fall[k] })
    }
}

/// The group of `pin` from its states' runs. Each window's leakage is that of
/// the state it opens in: the pin low for the rise, high for the fall.
pub fn input_group(vdd: f64, pin: &str, states: &[&InputEnergy], leakage: Leakage) -> Result<InputGroup> {
    let first = states.first().with_context(|| format!("{pin}: no input energy run"))?;
    let slews: Vec<f64> = first.events.iter().map(|e| e.slew).collect();
    if slews.is_empty() {
        bail!("{pin} state {}: no slew run", first.state);
    }
    let mut rise = vec![0.0; slews.len()];
    let mut fall = vec![0.0; slews.len()];
    for state in states {
        let same = state.events.len() == slews.len() && state.events.iter().zip(&slews).all(|(e, s)| axis::same(e.slew, *s));
        if !same {
            bail!("{pin} state {}: run at other slews than state {}", state.state, first.state);
        }
        let mut low = input_levels(&state.phases);
        if state.outputs.is_empty() {
            bail!("{pin} state {}: no output levels in the raw results", state.state);
        }
        low.extend(state.outputs.iter().map(|(output, volts)| (output.clone(), u8::from(*volts > 0.5 * vdd))));
        if low.get(pin) != Some(&0) {
            bail!("{pin} state {}: the pin is not low before its rise", state.state);
        }
        let mut high = low.clone();
        high.insert(pin.to_string(), 1);
        let (leak_low, leak_high) = (leakage(&low)?, leakage(&high)?);
        for (k, event) in state.events.iter().enumerate() {
            let at = |edge: &str| format!("{pin} state {} slew {} {edge}", state.state, event.slew);
            check_rest(event.rise_rest, leak_high).with_context(|| at("rise"))?;
            check_rest(event.fall_rest, leak_low).with_context(|| at("fall"))?;
            rise[k] += vdd * event.rise_charge - vdd * leak_low * event.rise_window;
            fall[k] += vdd * event.fall_charge - vdd * leak_high * event.fall_window;
        }
    }
    let count = states.len() as f64;
    Ok(InputGroup {
        pin: pin.to_string(),
        slews,
        rise: rise.iter().map(|e| e / count).collect(),
        fall: fall.iter().map(|e| e / count).collect(),
    })
}

/// One output's share of an event, joules: the event less its related
/// input's no-output energy, divided among the outputs that switched, because
/// a power tool adds the input's group on every toggle and each switching
/// output's group once.
pub fn output_share(event: f64, input: f64, switched: usize) -> Result<f64> {
    if switched == 0 {
        bail!("no output switched in the event");
    }
    Ok((event - input) / switched as f64)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::data::raw::InputEvent;

    const VDD: f64 = 1.8;

    fn point(load_pf: f64, charge: f64, outputs: &[(&str, f64, f64)]) -> Point {
        Point {
            slew: 0.01,
            load: load_pf,
            tpre: 1e-9,
            window_end: 3e-9,
            settled: 3e-9,
            supply_charge: charge,
            outputs: outputs
                .iter()
                .map(|(pin, before, window_end)| OutputLevels { pin: pin.to_string(), before: *before, end: if *window_end > 0.9 { 1.8 } else { 0.0 }, window_end: *window_end })
                .collect(),
            ..Default::default()
        }
    }

    #[test]
    fn rest_current_just_past_half_the_margin_fails_either_way() {
        let leakage = 2e-12;
        for sign in [1.0, -1.0] {
            check_rest(leakage + sign * 0.0999e-6, leakage).unwrap();
            let text = format!("{:#}", check_rest(leakage + sign * 0.1001e-6, leakage).unwrap_err());
            assert!(text.contains("not quiet by the stop time"), "{text}");
        }
    }

    #[test]
    fn state_after_moves_the_event_pin_and_takes_the_outputs_at_t1() {
        let phases = vec![BTreeMap::from([("CLK".to_string(), 0), ("D".to_string(), 1)]), BTreeMap::from([("CLK".to_string(), 1)]), BTreeMap::from([("CLK".to_string(), 0)])];
        let outputs = [
            OutputLevels { pin: "Q".into(), before: 0.0, end: 1.79, window_end: 1.78 },
            OutputLevels { pin: "Q_N".into(), before: 1.8, end: 0.01, window_end: 0.02 },
        ];
        let after = state_after(&phases, "CLK", true, &outputs, VDD);
        assert_eq!(after, State::from([("CLK".into(), 1), ("D".into(), 1), ("Q".into(), 1), ("Q_N".into(), 0)]));
        let before = state_before(&phases, &outputs, VDD);
        assert_eq!(before, State::from([("CLK".into(), 0), ("D".into(), 1), ("Q".into(), 0), ("Q_N".into(), 1)]));
    }

    #[test]
    fn rise_less_its_load_by_hand() {
        // 100 fF charged to 1.782 V takes 178.2 fC; 200 fC drawn in all
        let rise = point(0.1, 200e-15, &[("Q", 0.0, 1.782)]);
        let energy = internal_energy(VDD, 0.1e-12, &rise, 0.0).unwrap();
        assert!((energy - 1.8 * (200e-15 - 178.2e-15)).abs() < 1e-21, "{energy:e}");

        // leakage of 10 nA over the 2 ns window: 36 aJ more off
        let leaky = internal_energy(VDD, 0.1e-12, &rise, 10e-9).unwrap();
        assert!((energy - leaky - 1.8 * 10e-9 * 2e-9).abs() < 1e-24);
    }

    #[test]
    fn fall_keeps_its_whole_supply_energy() {
        // the load discharges into VGND, so nothing of it is taken off
        let fall = point(0.1, 20e-15, &[("Q", 1.8, 0.018)]);
        assert!((internal_energy(VDD, 0.1e-12, &fall, 0.0).unwrap() - 36e-15).abs() < 1e-21);
    }

    #[test]
    fn two_outputs_one_rising() {
        // Q rises, Q_N falls: only Q's load is taken off, and both switched
        let capture = point(0.01, 40e-15, &[("Q", 0.0, 1.782), ("Q_N", 1.8, 0.018)]);
        let energy = internal_energy(VDD, 0.01e-12, &capture, 0.0).unwrap();
        assert!((energy - 1.8 * (40e-15 - 17.82e-15)).abs() < 1e-21);
        assert_eq!(switched(VDD, &capture), 2);
        let share = output_share(energy, 6e-15, 2).unwrap();
        assert!((2.0 * share + 6e-15 - energy).abs() < 1e-24);
        assert!(output_share(energy, 6e-15, 0).is_err());
    }

    #[test]
    fn negative_energy_is_kept() {
        let pushback = point(0.0002, -1.1e-15, &[("Y", 1.8, 0.018)]);
        assert!(internal_energy(VDD, 0.2e-15, &pushback, 0.0).unwrap() < 0.0);
    }

    #[test]
    fn missing_levels_or_window_fail() {
        let mut bare = point(0.1, 1e-15, &[]);
        assert!(internal_energy(VDD, 0.1e-12, &bare, 0.0).is_err());
        bare = point(0.1, 1e-15, &[("Q", 0.0, 1.782)]);
        bare.window_end = bare.tpre;
        assert!(internal_energy(VDD, 0.1e-12, &bare, 0.0).is_err());
        bare.window_end = 2e-9;
        bare.supply_charge = f64::NAN;
        assert!(internal_energy(VDD, 0.1e-12, &bare, 0.0).is_err());
    }

    fn energy(state: usize, phases: &str, rise: f64, fall: f64, q: f64) -> InputEnergy {
        let phases = phases
            .split(',')
            .map(|p| {
                let (pin, level) = p.split_once('=').unwrap();
                BTreeMap::from([(pin.trim().to_string(), level.parse().unwrap())])
            })
            .collect();
        let event = |slew: f64, scale: f64| InputEvent {
            slew,
            rise_charge: rise * scale,
            fall_charge: fall * scale,
            rise_window: 1e-9,
            fall_window: 1e-9,
            rise_rest: 2e-9,
            fall_rest: 1e-9,
        };
        let outputs = BTreeMap::from([("Q".to_string(), q)]);
        InputEnergy { pin: "D".into(), state, phases, outputs, events: vec![event(0.01, 1.0), event(1.5, 2.0)] }
    }

    fn leak(state: &State) -> Result<f64> {
        // 1 nA with D low, 2 nA with D high; anything else is no state
        match (state.get("D"), state.get("Q")) {
            (Some(0), Some(0)) => Ok(1e-9),
            (Some(1), Some(0)) => Ok(2e-9),
            _ => bail!("no leakage state {state:?}"),
        }
    }

    #[test]
    fn input_group_is_the_mean_of_its_states() {
        let low = energy(0, "D=0, CLK=0", 2e-15, 4e-15, 0.0);
        let high = energy(1, "D=0, CLK=1", 4e-15, 8e-15, 0.001);
        let group = input_group(VDD, "D", &[&low, &high], &leak).unwrap();
        let reversed = input_group(VDD, "D", &[&high, &low], &leak).unwrap();
        assert_eq!(group.slews, reversed.slews);
        for (a, b) in group.rise.iter().zip(&reversed.rise) {
            assert!((a - b).abs() < 1e-27);
        }

        // 3 fC rise at 1.8 V, less 1 nA x 1 ns; the fall less 2 nA x 1 ns
        assert!((group.at(0.01, true).unwrap() - 1.8 * (3e-15 - 1e-18)).abs() < 1e-24);
        assert!((group.at(0.01, false).unwrap() - 1.8 * (6e-15 - 2e-18)).abs() < 1e-24);
        assert!((group.at(1.5, true).unwrap() - 1.8 * (6e-15 - 1e-18)).abs() < 1e-24);
        assert!(group.at(0.1, true).is_err());
    }

    #[test]
    fn input_group_refuses_unequal_or_missing_runs() {
        let low = energy(0, "D=0, CLK=0", 2e-15, 4e-15, 0.0);
        let mut short = energy(1, "D=0, CLK=1", 4e-15, 8e-15, 0.0);
        short.events.pop();
        assert!(input_group(VDD, "D", &[&low, &short], &leak).is_err());
        assert!(input_group(VDD, "D", &[], &leak).is_err());

        // no leakage state for Q high, and no output levels at all
        let stored = energy(0, "D=0, CLK=0", 2e-15, 4e-15, 1.8);
        assert!(input_group(VDD, "D", &[&stored], &leak).is_err());
        let mut bare = low.clone();
        bare.outputs.clear();
        assert!(input_group(VDD, "D", &[&bare], &leak).is_err());

        // the pin high before its rise
        let high = energy(0, "D=1, CLK=0", 2e-15, 4e-15, 0.0);
        assert!(input_group(VDD, "D", &[&high], &leak).is_err());
    }

    #[test]
    fn input_group_refuses_a_window_closed_on_a_busy_cell() {
        // after the rise D is high (2 nA), after the fall low (1 nA)
        let mut busy = energy(0, "D=0, CLK=0", 2e-15, 4e-15, 0.0);
        busy.events[1].rise_rest = 2e-9 + 0.1001e-6;
        let text = format!("{:#}", input_group(VDD, "D", &[&busy], &leak).unwrap_err());
        assert!(text.contains("D state 0 slew 1.5 rise: not quiet by the stop time"), "{text}");
        busy.events[1].rise_rest = 2e-9 + 0.0999e-6;
        busy.events[0].fall_rest = 1e-9 - 0.1001e-6;
        let text = format!("{:#}", input_group(VDD, "D", &[&busy], &leak).unwrap_err());
        assert!(text.contains("D state 0 slew 0.01 fall: not quiet"), "{text}");
    }

    #[test]
    fn leakage_of_a_state() {
        let entry = |when: &str, d: u8, q: f64, vpwr: f64| crate::data::raw::LeakageState {
            when: when.into(),
            inputs: BTreeMap::from([("D".to_string(), d)]),
            outputs: BTreeMap::from([("Q".to_string(), q)]),
            phases: Vec::new(),
            vpwr,
            vpb: 1e-11,
            runs: 1,
        };
        let raw = RawCell { cell: "c".into(), vdd: VDD, leakage: vec![entry("!D&!Q", 0, 0.0, 1e-12), entry("D&Q", 1, 1.8, 3e-12)], ..Default::default() };
        let lookup = leakage_lookup(&raw);
        let state = |d: u8, q: u8| BTreeMap::from([("D".to_string(), d), ("Q".to_string(), q)]);
        assert_eq!(lookup(&state(1, 1)).unwrap(), 3e-12);
        assert_eq!(lookup(&state(0, 0)).unwrap(), 1e-12);
        assert!(lookup(&state(1, 0)).is_err());
        assert!(lookup(&BTreeMap::new()).is_err());
    }

    #[test]
    fn state_before_an_event() {
        let phases = vec![BTreeMap::from([("CLK".to_string(), 0), ("D".to_string(), 0)]), BTreeMap::from([("D".to_string(), 1)])];
        let outputs = [OutputLevels { pin: "Q".into(), before: 0.001, end: 1.8, window_end: 1.782 }];
        let state = state_before(&phases, &outputs, VDD);
        assert_eq!(state, BTreeMap::from([("CLK".into(), 0), ("D".into(), 1), ("Q".into(), 0)]));
    }
}
