# Schematic snippets for the multiplicity check
HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

SYMBOL = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
"""

PRIMITIVE = """v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=resistor
format="@name @pinlist @value m=@m"
template="name=R1 value=1k m=1"
}
V {}
S {}
E {}
"""

TEMPLATE_M = SYMBOL.replace('template="name=x1"', 'template="name=x1 m=2"')

KIT_DEVICE = "C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=4u ng=4 m=4 model=sg13_lv_nmos spiceprefix=X}\n"

# Instances that must be reported, with the value read
FAILING = {
    "m_two": ("C {unit.sym} 0 0 0 0 {name=x1 m=2}\n", "x1", "2"),
    "m_one": ("C {unit.sym} 0 0 0 0 {name=x1 m=1}\n", "x1", "1"),
    "upper_case": ("C {unit.sym} 0 0 0 0 {name=x1 M=3}\n", "x1", "3"),
    "quoted": ('C {unit.sym} 0 0 0 0 {name=x1 m="2"}\n', "x1", "2"),
    "spaced": ("C {unit.sym} 0 0 0 0 {name=x1 m = 2}\n", "x1", "2"),
    "multiline": ("C {unit.sym} 0 0 0 0 {name=x1\nm=2\n}\n", "x1", "2"),
    "folder_reference": ("C {./unit.sym} 0 0 0 0 {name=x1 m=2}\n", "x1", "2"),
    "after_kit_device": (KIT_DEVICE + "C {unit.sym} 0 0 0 0 {name=x7 m=5}\n", "x7", "5"),
}

# Schematics that must pass
PASSING = {
    "no_m": "C {unit.sym} 0 0 0 0 {name=x1}\n",
    "repeated": "C {unit.sym} 0 0 0 0 {name=x1}\nC {unit.sym} 0 200 0 0 {name=x2}\n",
    "vector_instance": "C {unit.sym} 0 0 0 0 {name=x1[3:0]}\n",
    "kit_device_m": KIT_DEVICE,
    "m_inside_quotes": 'C {unit.sym} 0 0 0 0 {name=x1 note="m=2 was here"}\n',
    "own_primitive_m": "C {res.sym} 0 0 0 0 {name=R1 value=2k m=2}\n",
    "escaped_braces": "T {a \\{brace\\} in text} 0 0 0 0 0.2 0.2 {}\nC {unit.sym} 0 0 0 0 {name=x1}\n",
    "multiplier_key": "C {unit.sym} 0 0 0 0 {name=x1 mult=2 model=m}\n",
}

# Files the check must refuse
GARBLED = {
    "empty": "",
    "no_version": "G {}\nC {unit.sym} 0 0 0 0 {name=x1}\n",
    "open_brace": HEADER + "C {unit.sym} 0 0 0 0 {name=x1 m=2\n",
    "stray_brace": HEADER + "C {unit.sym} 0 0 0 0 {name=x1}}\n",
    "short_instance": HEADER + "C {unit.sym} 0 0 {name=x1 m=2}\n",
    "word_placement": HEADER + "C {unit.sym} 0 zero 0 0 {name=x1 m=2}\n",
    "unknown_record": HEADER + "Q 1 2 {}\nC {unit.sym} 0 0 0 0 {name=x1 m=2}\n",
}
