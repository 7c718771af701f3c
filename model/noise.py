"""Estimated noise of one sampled dVBE and one sampled VBE, from .noise runs of the bias and front end.

At each temperature, an .ac run of the sampler held in its sampling phase gives the on-resistance and the
capacitance of each sampling network (a bank, unit A), and the bias and front end in DEM state 0 then drive
those networks as linear resistors and capacitors. The .noise output across the sampled capacitors, integrated
from 1 kHz up, is the noise of one sample: the front end's noise limited by the emitters' impedance and the
switch, and the switch's thermal noise, which together give the sampled kT/C.
"""

from .errors import ModelError
from .ngspice import check_header, need, read_figures, run_deck, temperature_tag

# Noise below about 1 kHz, the rate of one 1024-cycle conversion, stays nearly constant through a conversion.
F_LOW = 1e3
F_HIGH = 100e9
POINTS_PER_DECADE = 20
# Frequency of the .ac runs that fit the networks
F_FIT = 10e6

# DEM state 0: one source on e1, so e_lo = e1 and e_hi = e2 (benches/reference_states.py)
STEER = "vdd 0 0 0"

# name: (sampler state dl, port driven in the .ac run, port held)
NETWORKS = {"hi": ("low", "e2", "e1"), "lo": ("low", "e1", "e2"), "a": ("vdd", "e1", "e2")}


def _keep(name):
    """Control lines that keep the port admittance of network NAME, in the sampling phase, in two variables."""
    return [
        f"let keep = -i(vport_{name})",
        "let keep_re = real(keep)",
        "let keep_im = imag(keep)",
        f'set sampled_{name}_re = "$&keep_re"',
        f'set sampled_{name}_im = "$&keep_im"',
    ]


def _fit(name, tag):
    """Control lines that fit r_NAME_TAG and c_NAME_TAG of network NAME.

    The port's admittance with the sampler in its hold phase (the current plot) is taken from the one kept from
    its sampling phase, which leaves the switch in series with the sampled capacitance. The port's own wiring
    and the leakage of its other switches drop out, which matters for unit A at 125 C.
    """
    return [
        f"let branch_re = $sampled_{name}_re - real(-i(vport_{name}))",
        f"let branch_im = $sampled_{name}_im - imag(-i(vport_{name}))",
        "let magnitude = branch_re^2 + branch_im^2",
        f"let r_{name}_{tag} = branch_re/magnitude",
        f"let c_{name}_{tag} = magnitude/(2*pi*{F_FIT:g}*branch_im)",
        f"print r_{name}_{tag} c_{name}_{tag}",
    ]


def noise_deck(header, temps):
    """ngspice deck of the noise runs at each temperature of temps (C)."""
    lines = check_header(header)
    if not temps:
        raise ModelError("no temperatures given")
    for temp in temps:
        temperature_tag(temp)

    deck = ["* pintherm front end: noise of one sampled dVBE and VBE, at each temperature"] + lines[1:]
    deck += [
        "",
        "* Supplies",
        "Vdd vdd 0 {vdd}",
        "Vsample p1da 0 {vdd}",
        "Vlow low 0 0",
        "Vtop top 0 0.6",
        "Vin in 0 dc 0 ac 1",
        "Rin in 0 1k",
        "",
        "* Samplers in their sampling phase, one for each network, with the top plates on an ideal source",
    ]
    for name, (decision, driven, held) in NETWORKS.items():
        ports = {driven: f"{driven}_{name}", held: f"{held}_{name}"}
        if name == "a":
            # Both emitters on the driven port, so the fit finds unit A whichever emitter its gate takes.
            ports[held] = ports[driven]
        deck += [
            f"Vport_{name} {driven}_{name} 0 dc 0.6 ac 1",
            f"Vhold_{name} {held}_{name} 0 dc 0.6",
            f"Xsmp_{name} vdd 0 0 vddf_d {ports['e1']} {ports['e2']} top top top top low low p1da low {decision} low low vdd pintherm_sampler",
        ]

    # The networks start as drawn (R_on about 2 kohm, Cu about 45 fF) and take the fitted values each time.
    for copy in ("d", "v"):
        deck += [
            "",
            f"* Bias and front end in state 0, sampled as in a {'dVBE' if copy == 'd' else 'VBE'} cycle",
            f"Xbias_{copy} vdd 0 vdd vddf_{copy} vbp_{copy} vbpc_{copy} vbn_{copy} vbnc_{copy} vcm_{copy} pintherm_bias",
            f".nodeset v(vbn_{copy})=0.63 v(vbnc_{copy})=0.8 v(vbp_{copy})=0.8 v(vbpc_{copy})=0.6 v(vcm_{copy})=0.6",
            f"Xfe_{copy} vddf_{copy} 0 vbp_{copy} vbpc_{copy} {STEER} e1_{copy} e2_{copy} pintherm_frontend",
        ]
    deck += [
        "Rnet_hi e2_d s_hi 2k",
        "Cnet_hi s_hi 0 900f",
        "Rnet_lo e1_d s_lo 2k",
        "Cnet_lo s_lo 0 900f",
        "Rnet_a e1_v s_a 2k",
        "Cnet_a s_a 0 45f",
        # Unit B samples VSS through its own switch, so only its kT/C counts and its resistance does not.
        "Rnet_b 0 s_b 2k",
        "Cnet_b s_b 0 45f",
        "",
        ".option num_threads=1",
        ".control",
        "set num_threads=1",
    ]

    sweep = f"dec {POINTS_PER_DECADE} {F_LOW:g} {F_HIGH:g}"
    for temp in temps:
        tag = temperature_tag(temp)
        deck += [
            "",
            f"* {temp} C",
            f"option temp={temp}",
            "op",
            "let supply = v(vdd)",
            'set supply = "$&supply"',
            f"let e_lo_{tag} = v(e1_d)",
            f"let e_hi_{tag} = v(e2_d)",
            f"print e_lo_{tag} e_hi_{tag}",
            f"alter vport_hi dc = $&e_hi_{tag}",
            f"alter vhold_hi dc = $&e_lo_{tag}",
            f"alter vport_lo dc = $&e_lo_{tag}",
            f"alter vhold_lo dc = $&e_hi_{tag}",
            f"alter vport_a dc = $&e_lo_{tag}",
            f"alter vhold_a dc = $&e_hi_{tag}",
            f"ac lin 1 {F_FIT:g} {F_FIT:g}",
            *(line for name in NETWORKS for line in _keep(name)),
            "alter vsample dc = 0",
            f"ac lin 1 {F_FIT:g} {F_FIT:g}",
        ]
        for name in NETWORKS:
            deck += _fit(name, tag)
        deck += ["alter vsample dc = $supply"]
        deck += [f"alter rnet_{name} = $&r_{name}_{tag}" for name in NETWORKS]
        deck += [f"alter cnet_{name} = $&c_{name}_{tag}" for name in NETWORKS]
        deck += [
            f"alter rnet_b = $&r_a_{tag}",
            f"alter cnet_b = $&c_a_{tag}",
            f"noise v(s_hi, s_lo) vin {sweep}",
            f"let dvbe_noise_{tag} = onoise_total",
            f"print dvbe_noise_{tag}",
            f"noise v(s_a, s_b) vin {sweep}",
            f"let vbe_noise_{tag} = onoise_total",
            f"print vbe_noise_{tag}",
        ]
    deck += [".endc", ".end"]
    return "\n".join(deck) + "\n"


def parse_noise(text, temps):
    """{temp: figures} from the log of a noise deck."""
    figures = read_figures(text)
    results = {}
    for temp in temps:
        tag = temperature_tag(temp)
        values = {
            "dvbe_noise_v": need(figures, f"dvbe_noise_{tag}"),
            "vbe_noise_v": need(figures, f"vbe_noise_{tag}"),
            "e_lo_v": need(figures, f"e_lo_{tag}"),
            "e_hi_v": need(figures, f"e_hi_{tag}"),
        }
        for name in NETWORKS:
            values[f"r_{name}_ohm"] = need(figures, f"r_{name}_{tag}")
            values[f"c_{name}_f"] = need(figures, f"c_{name}_{tag}")
        if min(values.values()) <= 0:
            raise ModelError(f"a noise figure, level or fitted network at {temp} C is not positive: {values}")
        results[temp] = values
    return results


def measure_noise(header, temps, folder):
    """Run the noise deck in folder and return an estimate of the sampled noise at each temperature.

    dvbe_noise_v and vbe_noise_v are the rms noise in volts of one sampled dVBE (both banks) and one sampled
    VBE (unit A against unit B), referred to the emitter voltages and integrated from F_LOW up. They hold the
    bias's and front end's noise and the input switches' kT/C. The noise that the OTA and the top-plate switches
    add in p1 and p2 is left out, because the top plates sit on an ideal source. The switches are resistors
    fitted to the sampler at each temperature (r_hi_ohm, c_hi_f and so on), so the kit's MOSFET noise at
    zero drain voltage is not used: it gave 0.72 to 0.88 of kT/C on a bank driven from an ideal source.
    e_lo_v and e_hi_v are the emitter levels of state 0. The CPU seconds are left in folder/noise.cpu.
    """
    temps = list(temps)
    text, _ = run_deck(noise_deck(header, temps), folder, "noise")
    return parse_noise(text, temps)
