"""The lane around rx_ctrl in cocotb: word_clk, reset, the word model stepped once a period, the register port."""

from functools import lru_cache

from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer

from abateslicer import wordmodel

WORD_NS = 12.8
STATES = ("reset", "cm_wait", "dcc_wait", "cal_first", "adapt_first", "cal_second", "adapt_second", "trained",
          "fail")
FAILS = ("none", "cal_timeout", "adapt_timeout", "cal_saturated")
SLICERS = wordmodel.SLICERS
ADDRESS = {
    "control": 0x00, "status": 0x01, "override": 0x02,
    "ctle": 0x03, "tap1": 0x04, "tap2": 0x05, "thr": 0x06,
    "trim_de": 0x07, "trim_do": 0x08, "trim_ee": 0x09, "trim_eo": 0x0A,
    "cm_wait": 0x0B, "dcc_wait": 0x0C, "cal_window": 0x0D, "cal_timeout": 0x0E,
    "adapt_min": 0x0F, "adapt_timeout": 0x10, "step": 0x11, "tap_depth": 0x12, "thr_depth": 0x13,
    "ctle_window": 0x14, "dead_zone": 0x15,
    "errors_low": 0x16, "errors_high": 0x17, "bits_low": 0x18, "bits_high": 0x19,
    "words_low": 0x1A, "words_high": 0x1B,
}
CODES = ("ctle", "tap1", "tap2", "thr", "trim_de", "trim_do", "trim_ee", "trim_eo")
RUN, RESTART, PRBS_CLEAR = 1, 2, 4


def from_sign_magnitude(code):
    return -(code & 63) if code & 64 else code & 63


def to_sign_magnitude(value):
    return 64 | -value if value < 0 else value


@lru_cache(maxsize=4096)
def port_values(bits):
    """(qde, qdo) of both captures of a word, earlier first."""
    captures = wordmodel.capture_ports(list(bits))
    return tuple((capture["qde"], capture["qdo"]) for capture in captures)


def status_fields(status):
    return {"state": status & 15, "trained": status >> 4 & 1, "fail": status >> 5 & 1, "fail_code": status >> 6 & 3,
            "saturated": status >> 8 & 15}


class Lane:
    """One word a call of word(): the model's captures go onto the demux ports between edges, and the codes that
    rx_ctrl drives after a rising edge set the model's next word.

    word() starts 3.2 ns after a rising edge. The earlier capture is driven there, midway before the falling
    edge, and the later one 6.4 ns on, midway before the next rising edge.
    """

    def __init__(self, dut, model=None):
        self.dut = dut
        self.model = model
        self.words = 0
        self.trained_rises = 0
        self.flip = 0
        self.half = Timer(WORD_NS / 2, unit="ns")
        self.ports = [dut.qde_i, dut.qdo_i, dut.qee_i, dut.qeo_i]
        self.outputs = {key: getattr(dut, f"{key}_o") for key in CODES + ("cal",)}
        self.last = None
        self.address = 0
        self.driven = [0, 0, 0, 0]

    async def start(self, reset_words=4):
        dut = self.dut
        for port in self.ports:
            port.value = 0
        dut.addr_i.value = 0
        dut.wdata_i.value = 0
        dut.we_i.value = 0
        dut.rst_ni.value = 0
        Clock(dut.word_clk_i, WORD_NS, unit="ns").start()
        await RisingEdge(dut.word_clk_i)
        await Timer(WORD_NS / 4, unit="ns")
        for _ in range(reset_words):
            await self.half
            await self.half
        dut.rst_ni.value = 1

        # the register port answers once the reset synchroniser has released
        await self.run(2)

    async def watch_trained(self):
        while True:
            await RisingEdge(self.dut.trained_o)
            self.trained_rises += 1

    def codes(self):
        values = {key: int(handle.value) for key, handle in self.outputs.items()}
        codes = {key: values[key] for key in ("ctle", "tap1", "tap2", "thr", "cal")}
        for slicer in SLICERS:
            codes[f"trim_{slicer}"] = from_sign_magnitude(values[f"trim_{slicer}"])
        return codes

    async def word(self, address=0, wdata=0, write=0):
        """Advance one word; the register access given is taken at the next rising edge."""
        codes = self.codes()
        if self.model is None:
            data = error = [0] * wordmodel.WORD_BITS
        else:
            data, error = self.model.step(codes)
        self.last = (codes, data, error)

        # bit errors injected at the ports only, the model keeps its own decisions
        if self.flip:
            data = [bit ^ (self.flip >> n & 1) for n, bit in enumerate(data)]
            self.flip = 0

        data_ports = port_values(tuple(int(bit) for bit in data))
        error_ports = port_values(tuple(int(bit) for bit in error))
        dut = self.dut
        if address != self.address:
            dut.addr_i.value = self.address = address
        if write:
            dut.wdata_i.value = wdata
            dut.we_i.value = 1
        for capture in range(2):
            values = (*data_ports[capture], *error_ports[capture])
            for index, value in enumerate(values):
                if value != self.driven[index]:
                    self.ports[index].value = self.driven[index] = value
            await self.half
        if write:
            dut.we_i.value = 0
        self.words += 1

    async def run(self, words):
        for _ in range(words):
            await self.word()

    async def write(self, name, value):
        await self.word(ADDRESS[name], value, 1)

    async def read(self, name):
        await self.word(ADDRESS[name])
        return int(self.dut.rdata_o.value)

    async def read_wide(self, low, high):
        value = await self.read(low)
        return value | await self.read(high) << 16

    async def status(self):
        return status_fields(await self.read("status"))

    def state(self):
        return int(self.dut.u_sequencer.state_q.value)
