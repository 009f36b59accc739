"""The lane's two rates: unit interval, word, bench clock phases and the word clock's start"""

from dataclasses import dataclass

# The word clock runs at 125 MHz at both rates, so a word lasts 8 ns
WORD = 8e-9


@dataclass(frozen=True)
class Rate:
    """One rate of the lane

    The four bench phases run at a quarter of the bit rate, so a phase period
    holds four bits; wclkgen divides ck0 by word_bits / 4 into the word clock.
    """

    name: str
    rate3g: bool
    word_bits: int

    @property
    def ui(self):
        return WORD / self.word_bits

    @property
    def bit_rate(self):
        return self.word_bits / WORD

    @property
    def period(self):
        """Period of the bench's quarter-rate phases"""
        return 4 * self.ui

    @property
    def edges_per_word(self):
        """ck0 edges in one word"""
        return self.word_bits // 4

    def first_window(self):
        """Opening of word 0's select window sel0

        ck0 edge n rises at n periods. wclkgen, started as wclkgen_slaves gives,
        opens sel0 on edges 1, 1 + w, 1 + 2 w and so on, w ck0 edges a word; the
        first window belongs to the word before word 0.
        """
        return (1 + self.edges_per_word) * self.period

    def wclkgen_slaves(self):
        """wclkgen's flops at the start, each by its slave node, which holds while ck0 is low

        The slave node is the complement of q: the rate synchroniser settled at the
        rate, and the counter (A, B, C) in 011, so that sel0 opens on the first ck0 edge.
        """
        settled = 0 if self.rate3g else 1
        return {"xsync1": settled, "xsync2": settled, "xflopa": 1, "xflopb": 0, "xflopc": 0}

    def wclkgen_start(self, instance, vdd):
        """.ic line that starts wclkgen as wclkgen_slaves gives

        wclkgen has no reset and starts from whatever state the operating point gives,
        which the counter leaves within a word. The logic follows wclk wherever it
        starts; a bench's sources are timed in advance, so they need a known start.
        """
        nodes = " ".join(f"v({instance}.{flop}.slave)={level * vdd:g}"
                         for flop, level in self.wclkgen_slaves().items())
        return [f".ic {nodes}"]


RATE_2G = Rate("2g", False, 16)
RATE_3G = Rate("3g", True, 24)
RATES = {rate.name: rate for rate in (RATE_2G, RATE_3G)}
