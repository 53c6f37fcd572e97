def switch_and(name, ports, supply, enable, a_level, enable_level, extra=""):
    """X = A & enable from ideal switches that pull X up from its own supply, each switching at
    half of its input's level."""
    a, half = a_level / 2, enable_level / 2
    return (f"\n.subckt {name} {ports}\n"
            f"S1 {supply} XP A VSS a_on\n"
            f"S2 XP X {enable} VSS en_on\n"
            f"S3 X VSS VSS A a_off\n"
            f"S4 X VSS VSS {enable} en_off\n"
            f".model a_on sw vt={a} vh=0 ron=10k roff=1e12\n"
            f".model a_off sw vt={-a} vh=0 ron=10k roff=1e12\n"
            f".model en_on sw vt={half} vh=0 ron=10k roff=1e12\n"
            f".model en_off sw vt={-half} vh=0 ron=10k roff=1e12\n"
            f"{extra}\n.ends\n")


def flop(name="zs_lsdfrbp_1", ports="CLK D RESET_B Q Q_N VDD VDDH VSS", rise=300e-12, fall=300e-12, low=0.0, high=3.0,
         threshold=0.54, powered_above=None, clock_delay=None, extra=""):
    """A rising-edge flip-flop with reset from XSPICE gates: CLK to Q in the given delays, Q and Q_N at the given levels,
    reset by RESET_B low only while VDD is above powered_above (default: the input threshold). A clock_delay
    makes the hold time of D that long. Digital nets are named apart from the ports, because ngspice does not
    tell names apart by case."""
    powered_above = threshold if powered_above is None else powered_above
    return (f"\n.subckt {name} {ports}\n"
            f"ainputs [CLK D RESET_B] [clock data reset_low] core\n"
            f"asupply [VDD] [powered] supply\n"
            f".model supply adc_bridge(in_low={powered_above - 0.001} in_high={powered_above + 0.001} rise_delay=1e-12 fall_delay=1e-12)\n"
            f".model core adc_bridge(in_low={threshold - 0.001} in_high={threshold + 0.001} rise_delay=1e-12 fall_delay=1e-12)\n"
            f"ainvert reset_low reset_high invert\n"
            f".model invert d_inverter(rise_delay=1e-12 fall_delay=1e-12)\n"
            f"areset [reset_high powered] clear both\n"
            f".model both d_and(rise_delay=1e-12 fall_delay=1e-12)\n"
            + (f"alate clock clock_late late\n.model late d_buffer(rise_delay={clock_delay} fall_delay={clock_delay})\n"
               if clock_delay else "")
            + f"astore data {'clock_late' if clock_delay else 'clock'} NULL clear stored NULL store\n"
            f".model store d_dff(clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)\n"
            f"anegate stored stored_n invert\n"
            f"adelay stored out delay\n"
            f"adelay_n stored_n out_n delay\n"
            f".model delay d_buffer(rise_delay={rise} fall_delay={fall})\n"
            f"aoutputs [out out_n] [Q Q_N] level\n"
            f".model level dac_bridge(out_low={low} out_high={high} t_rise=10p t_fall=10p)\n"
            f"{extra}\n.ends\n")
