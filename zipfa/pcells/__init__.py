import klayout.db as db

from zipfa.pcells.fa_cmos import FullAdderCmos
from zipfa.pcells.fa_multi import FullAdderMulti
from zipfa.pcells.fa_zipper import FullAdderZipper

PCELLS = {"fa_cmos": FullAdderCmos, "fa_zipper": FullAdderZipper, "fa_multi": FullAdderMulti}
LIBRARY = "zipfa"


class ZipfaLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "zipfa full-adder cells"
        for name, declaration in PCELLS.items():
            self.layout().register_pcell(name, declaration())
        self.register(LIBRARY)
