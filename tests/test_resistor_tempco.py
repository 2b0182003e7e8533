# res_xhigh_po temperature coefficient

import ngspice

TEMPERATURES = {"cold": -40.0, "room": 27.0, "hot": 85.0}
DRIVE_CURRENT = 1e-6

# sky130_fd_pr__res_xhigh_po_0p69 unit
WIDTH = 0.69
LENGTH = 82.8

# sky130_fd_pr__res_xhigh_po card at tt
SHEET_RESISTANCE = 2000.0
HEAD_NUMERATOR = 188.2
TNOM = 25.0
BODY_TC1 = -1.47e-3 - 5e-7 * SHEET_RESISTANCE
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5



def card_body_and_heads():
    # weff = 0.69 - 0.056 = 0.634 um and leff = 82.8 - 0.0592 = 82.7408 um
    # body = 2000 x 82.7408 / 0.634 = 261012 ohm
    # each head = 188.2 / (0.634 + 1.41) = 92.07 ohm
    # total = 261012 + 2 x 92.07 = 261196 ohm
    weff = WIDTH - 0.056
    leff = LENGTH - 0.0592
    body = SHEET_RESISTANCE * leff / weff
    heads = 2 * HEAD_NUMERATOR / (weff + 1.41)
    return body, heads


def card_resistance(temperature):
    body, heads = card_body_and_heads()
    delta = temperature - TNOM
    body_factor = 1 + BODY_TC1 * delta + BODY_TC2 * delta**2
    head_factor = 1 + HEAD_TC1 * delta + HEAD_TC2 * delta**2
    return body * body_factor + heads * head_factor


def simulate(folder, temperature):
    return ngspice.resistance(folder, f"xunit top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={LENGTH:g}", temperature,
                              DRIVE_CURRENT)


def test_res_xhigh_po_body_ignores_tc1(tmp_path):
    # Simulate one unit per temperature
    simulated = {}
    for name, temperature in TEMPERATURES.items():
        print(f"resistor tempco: {temperature:g} C ...")
        folder = tmp_path / name
        folder.mkdir()
        simulated[name] = simulate(folder, temperature)
        card = card_resistance(temperature)
        print(
            f"resistor tempco: {temperature:g} C simulated {simulated[name] / 1e3:.3f} kohm, "
            f"card tc1 and tc2 give {card / 1e3:.3f} kohm"
        )

    # Check every run
    for name, value in simulated.items():
        assert value > 0, f"{name} run gave {value} ohm"

    # Compare room temperature with the card
    # The 1 uA drive keeps the voltage coefficient under 1 ohm and the head
    # temperature terms add under 1 ohm at 27 C. A 0.01 % window (26 ohm) still
    # catches a missing pair of heads (184 ohm) or an applied body tc1 (1300 ohm).
    body, heads = card_body_and_heads()
    expected = body + heads
    room_error = abs(simulated["room"] / expected - 1)
    print(f"resistor tempco: 27 C hand value {expected / 1e3:.3f} kohm, error {room_error:.2e}")
    assert room_error < 1e-4, (
        f"27 C unit reads {simulated['room']:.1f} ohm against {expected:.1f} ohm from the card"
    )

    # Compare the cold shift with the card
    # ngspice turns the body into a behavioral source because its value depends
    # on v(t1,t2), and the resbody tc1 and tc2 never reach it. Only the two heads
    # follow reshead, which moves the unit by about 5 ohm from 27 to -40 C.
    simulated_shift = simulated["cold"] / simulated["room"] - 1
    card_shift = card_resistance(TEMPERATURES["cold"]) / card_resistance(TEMPERATURES["room"]) - 1
    print(f"resistor tempco: 27 to -40 C simulated {simulated_shift:+.4%}, card {card_shift:+.2%}")
    assert card_shift > 0.15, f"card tc1 and tc2 give only {card_shift:+.2%} from 27 to -40 C"
    assert abs(simulated_shift) < 1e-3, (
        f"ngspice now moves the res_xhigh_po unit {simulated_shift:+.2%} from 27 to -40 C, "
        "so the supply-current and cold-corner budgets that assumed a flat R1 must be revisited."
    )
