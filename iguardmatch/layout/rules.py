"""SG13G2 layout rule values"""

# Every value is in nanometres (areas in square nanometres) and is taken
# from "SG13G2 Layout Rules" under the rule name given in the key. The
# generators read these and nothing else, so each value appears once.

GRID = 5

RULES = {
    # Activ
    "Act.a": 150,       # min Activ width
    "Act.b": 210,       # min Activ space
    "Act.c": 230,       # min Activ drain/source extension past GatPoly

    # GatPoly
    "Gat.a": 130,       # min GatPoly width (1.2 V channel length)
    "Gat.b": 180,       # min GatPoly space
    "Gat.c": 180,       # min GatPoly end cap past Activ
    "Gat.d": 70,        # min GatPoly space to Activ

    # NWell
    "NW.c": 310,        # min NWell enclosure of P+Activ
    "NW.e": 240,        # min NWell enclosure of an N+Activ well tie
    "NW.f": 240,        # min NWell space to a substrate tie in P+Activ

    # pSD
    "pSD.j": 300,       # min pSD space to an NFET gate

    # Cont
    "Cnt.a": 160,       # Cont width
    "Cnt.b": 180,       # min Cont space
    "Cnt.c": 70,        # min Activ enclosure of Cont
    "Cnt.d": 70,        # min GatPoly enclosure of Cont
    "Cnt.e": 140,       # min Cont on GatPoly space to Activ
    "Cnt.f": 110,       # min Cont on Activ space to GatPoly

    # Metal1
    "M1.a": 160,        # min Metal1 width
    "M1.b": 180,        # min Metal1 space
    "M1.c1": 50,        # min Metal1 end cap enclosure of Cont
    "M1.d": 90_000,     # min Metal1 area
    "M1.e": 220,        # min Metal1 space next to a line wider than 0.3 um

    # Via1
    "V1.a": 190,        # Via1 width
    "V1.b": 220,        # min Via1 space
    "V1.c": 10,         # min Metal1 enclosure of Via1
    "V1.c1": 50,        # min Metal1 end cap enclosure of Via1

    # Metal2
    "M2.a": 200,        # min Metal2 width
    "M2.b": 210,        # min Metal2 space
    "M2.c": 5,          # min Metal2 enclosure of Via1
    "M2.c1": 50,        # min Metal2 end cap enclosure of Via1
    "M2.d": 144_000,    # min Metal2 area
    "M2.e": 240,        # min Metal2 space next to a line wider than 0.39 um

    # Via2
    "V2.a": 190,        # Via2 width
    "V2.b": 220,        # min Via2 space
    "V2.c": 5,          # min Metal2 enclosure of Via2
    "V2.c1": 50,        # min Metal2 end cap enclosure of Via2

    # Metal3
    "M3.a": 200,        # min Metal3 width
    "M3.b": 210,        # min Metal3 space
    "M3.c": 5,          # min Metal3 enclosure of Via2
    "M3.c1": 50,        # min Metal3 end cap enclosure of Via2
    "M3.d": 144_000,    # min Metal3 area
}

# Cite a rule by name
DOCUMENT = "SG13G2 Layout Rules"


class RuleError(ValueError):
    """A size that breaks a rule of the kit."""

    def __init__(self, rule, message):
        super().__init__(f"{message} (rule {rule} of {DOCUMENT})")
        self.rule = rule


def rule(name):
    return RULES[name]
