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
