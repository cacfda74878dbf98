from schematic import cell

# The mirror-pole zero of an integrating node: MT in triode between the MIM's bottom plate
# and VREF. MD carries a quarter of I_SS and sets MT's gate, so Ron = 1/sqrt(2 k kp I_SS
# (W/L)_T^2 / (W/L)_D) falls as 1/sqrt(I_SS), the law that Rx follows, and r_s/Rx (the phase lead
# at fu) holds over codes, process and temperature. MT and MD share an n-well on VREF.

PORTS = [("VSS", "inout"), ("RS", "inout"), ("REF", "inout"), ("ISS", "in")]


def zero(name, width, fingers, reason):
    return cell(name, PORTS, [
        ("MB", "nmos", "D=GS G=ISS S=VSS B=VSS", "w=9.5u l=4u ng=1",
         "a quarter of the conveyor's M11, so it sinks I_SS/4 through MD"),
        ("MD", "pmos", "D=GS G=GS S=REF B=REF", "w=10.5u l=2u ng=1",
         "diode at W/L 5, so MB keeps 0.4 V at ss_cold code 31"),
        ("MT", "pmos", "D=RS G=GS S=REF B=REF", f"w={width}u l=0.45u ng={fingers}",
         reason),
    ])


CELLS = [
    zero("rzero_bp", 152, 16, "triode, Vds of a few mV; r_s about 0.04 Rx, set so that the drawn core with its wiring sits near -90 deg"),
    zero("rzero_lp", 120, 12, "triode; N has two mirror poles in cascade, so its r_s is about twice that of integ"),
]
