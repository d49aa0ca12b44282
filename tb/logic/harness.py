"""The plant model wired to pll_logic's ports, with REF, the bus and a record of every REF cycle."""

import math

from cocotb.triggers import Timer
from cocotb.utils import get_sim_time

from plant import REF_PERIOD, Plant

FS = 1e-15
REF_FS = round(REF_PERIOD / FS)
HALF_FS = REF_FS // 2
# Outputs are read just after each REF edge, and the TDC word is driven well after the last
# instant it samples and before the falling edge that captures it.
SETTLE_FS = 1000
WORD_FS = 1_500_000

CONTROLS = ("dco_en", "band", "fine", "tdc_sel", "prescale_en", "div8", "fdcc_rst", "cnt_en", "ichg", "idis")
STATUS = ("out_en", "locked", "fail", "state", "cause")

STATE = {"RESET": 0, "START": 1, "BAND": 2, "FLL": 3, "TDCNORM": 4, "TRIM": 5, "ALIGN": 6, "TRACK": 7,
         "LOCKED": 8, "FAIL": 15}


class BenchError(RuntimeError):
    pass


class Hang(RuntimeError):
    pass


def ones(word):
    return sum(word)


class Harness:
    def __init__(self, dut, parameters):
        self.dut = dut
        self.plant = Plant(parameters)
        self.now = get_sim_time("fs")
        self.next_rise = (self.now // REF_FS + 2) * REF_FS
        self.driven = {}
        self.outputs = {}
        self.pending_write = None
        self.read_address = None
        self.reset_release = None
        self.hooks = []
        self.cycle_count = 0
        self.unknown = []

    # time

    async def _wait_until(self, when):
        """Fire every plant event due before when, then stop at when."""
        while True:
            event_time, kind = self.plant.next_event()
            event_fs = math.ceil(event_time / FS) if math.isfinite(event_time) else math.inf
            if event_fs >= when:
                break
            await self._sleep(event_fs)
            self.plant.fire(max(event_time, self.now * FS), kind)
            self._drive_plant()
        await self._sleep(when)

    async def _sleep(self, when):
        if when > self.now:
            await Timer(when - self.now, unit="fs")
            self.now = when

    def time(self):
        return self.now * FS

    async def between_edges(self):
        """Move to a quarter period before the next REF rising edge."""
        await self._wait_until(self.next_rise - HALF_FS // 2)

    # pins

    def _drive(self, name, value):
        if self.driven.get(name) != value:
            getattr(self.dut, name).value = value
            self.driven[name] = value

    def _drive_plant(self):
        plant = self.plant
        self._drive("fb", plant.fb)
        self._drive("i_count", plant.i_count)
        self._drive("k_count", plant.k_count)
        self._drive("prescaled", plant.prescaled)

    def _read(self):
        values = {}
        for name in CONTROLS + STATUS + ("bus_read_data",):
            value = getattr(self.dut, name).value
            if not value.is_resolvable:
                if self.reset_release is not None:
                    self.unknown.append((self.now, name))
                values[name] = 0
            else:
                values[name] = int(value)
        return values

    def _apply(self):
        self.outputs = self._read()
        self.plant.apply(self.now * FS, **{name: self.outputs[name] for name in CONTROLS})

    async def start(self):
        """Inputs to rest, REF low and rst_n low."""
        for name, value in (("ref_clk", 0), ("rst_n", 0), ("q", 0), ("bus_write", 0), ("bus_address", 0),
                            ("bus_write_data", 0)):
            self._drive(name, value)
        self._drive_plant()
        await self._sleep(self.now + 1000)
        self._apply()

    async def cycle(self):
        """One REF period from a rising edge, with the word, the bus and the checks of each edge."""
        rise = self.next_rise
        await self._wait_until(rise)
        self._drive("ref_clk", 1)
        await self._wait_until(rise + SETTLE_FS)
        self._apply()
        if self.driven.get("bus_write"):
            self._drive("bus_write", 0)
        record = {"time": rise * FS, "cycle": self.cycle_count} | self.outputs

        await self._wait_until(rise + WORD_FS)
        word = self.plant.tdc_word(rise * FS)
        record["word"] = word
        record["tdc_sel"] = self.plant.controls["tdc_sel"]
        self._drive("q", sum(bit << index for index, bit in enumerate(word)))
        if self.pending_write is not None:
            address, data = self.pending_write
            self._drive("bus_address", address)
            self._drive("bus_write_data", data)
            self._drive("bus_write", 1)
            self.pending_write = None
        elif self.read_address is not None:
            self._drive("bus_address", self.read_address)

        await self._wait_until(rise + HALF_FS)
        self._drive("ref_clk", 0)
        await self._wait_until(rise + HALF_FS + SETTLE_FS)
        self._apply()
        self.next_rise = rise + REF_FS
        self.cycle_count += 1
        for hook in list(self.hooks):
            hook(self, record)
        return record

    async def cycles(self, count):
        for _ in range(count):
            await self.cycle()

    async def reset(self, cycles=4):
        self._drive("rst_n", 0)
        await self.cycles(cycles)
        await self.between_edges()
        self._drive("rst_n", 1)
        self.reset_release = self.now * FS

    # bus

    async def write(self, address, data):
        self.pending_write = (address, data)
        await self.cycles(2)

    async def read(self, address, latency):
        """Register value, read after the address has been held for latency + 1 REF edges."""
        self.read_address = address
        await self.cycles(latency + 2)
        value = self.outputs["bus_read_data"]
        self.read_address = None
        return value

    # waiting

    async def within(self, predicate, limit):
        """The first record within limit REF cycles for which predicate holds, or None."""
        for _ in range(limit):
            record = await self.cycle()
            if predicate(record):
                return record
        return None

    async def until(self, predicate, limit):
        """As within, but a Hang when limit cycles pass, for outcomes that every path must reach."""
        record = await self.within(predicate, limit)
        if record is None:
            raise Hang(f"no outcome within {limit} REF cycles (state {self.outputs['state']})")
        return record

    def microseconds_since_reset(self, time):
        return (time - self.reset_release) * 1e6
