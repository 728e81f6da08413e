"""Bit-true port of sustileclock_ctrl"""

from types import SimpleNamespace

FRAC = 22
TOP = 1 << (FRAC + 8)

IDLE, MANUAL, BIAS, RANGE, SEARCH, PRELOCK, NORMALISE, TRACK, HOLD = range(9)
MODE_IDLE, MODE_STARTUP, MODE_PRESET, MODE_MANUAL = range(4)
N_FIRST = 12
N_LAST = 23
KP_MIN, KP_MAX = 32, 128
KI_MIN = 16
TARGET_MIN, TARGET_MAX = 16, 20

CONTROL = 0x00
N_REQUEST = 0x04
PRESET = 0x08
PRESET_GAIN = 0x0C
LOOP = 0x10
STATUS = 0x14
CODES = 0x18
GAIN = 0x1C
TABLE_INDEX = 0x20
TABLE_CODES = 0x24
TABLE_GAIN = 0x28
TABLE_STATUS = 0x2C
MAPPED = {CONTROL, N_REQUEST, PRESET, PRESET_GAIN, LOOP, STATUS, CODES, GAIN, TABLE_INDEX, TABLE_CODES,
          TABLE_GAIN, TABLE_STATUS}

IDLE_BUS = (0, 0, 0, 0, 0)


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


def bit(value, index):
    return (value >> index) & 1


def set_bit(value, index, level):
    return value | (1 << index) if level else value & ~(1 << index)


class Register:
    """Clocked state whose next values are gathered and then taken at once."""

    def take(self, changes):
        self.__dict__.update(changes)


class TdcDecode(Register):
    def reset(self):
        self.error = 0
        self.saturated = 0
        self.ref_led = 0
        self.strobe = 0

    # Capture on the falling edge
    def fall(self, tdc_q, tdc_sign, target):
        ones = bin(tdc_q & ((1 << 40) - 1)).count("1")
        error = ones - target if tdc_sign else -ones - target
        self.take(dict(error=signed(error, 8), saturated=int(ones == 40), ref_led=tdc_sign & 1,
                       strobe=self.strobe ^ 1))


class LoopFilter(Register):
    CALM_CYCLES = 8
    MOVE_CYCLES = 32
    PULL_IN_CYCLES = 32

    def reset(self):
        self.ki_k = 0
        self.ki_k_boost = 0
        self.output_k = 0
        self.output_k_boost = 0
        self.integrator = 128 << FRAC
        self.average = 128 << 10
        self.fine = 128
        self.boost = 0
        self.calm = 0
        self.calm_limit = self.CALM_CYCLES - 1
        self.residue = 0
        self.pull_in = 0

    @property
    def level(self):
        return (self.integrator >> (FRAC - 2)) & 0x3FF

    def wires(self, error, saturated, update, shift_up, shift_down, shift_codes):
        boosted = self.boost | saturated
        integral_k = 0 if self.pull_in else self.ki_k_boost if boosted else self.ki_k
        step = signed(error * integral_k, 36)
        change = signed(error * (self.output_k_boost if boosted else self.output_k), 36)
        shift = shift_codes << FRAC

        # Integrate and clamp
        base = self.integrator
        if shift_up:
            base = signed(base - shift, 36)
        elif shift_down:
            base = signed(base + shift, 36)
        total_sum = signed(base + step, 36) if update else base
        if total_sum < 0:
            next_integrator = 0
        elif total_sum >= TOP:
            next_integrator = TOP - 1
        else:
            next_integrator = total_sum

        # Add the proportional path and the dropped fraction
        carry_in = self.residue << (FRAC - 10)
        total = signed(base + carry_in, 36)
        if update:
            total = signed(total + change, 36)
        clamped = total < 0 or total >= TOP
        if total < 0:
            next_fine = 0
        elif total >= TOP:
            next_fine = 255
        else:
            next_fine = (total >> FRAC) & 0xFF

        # Average the output, dither the held code
        average_step = (self.fine << 10) - self.average
        next_average = (self.average + (average_step >> 5)) & 0x3FFFF
        dither = self.residue + (self.average & 0x3FF)
        held_code = (self.average >> 10) + (dither >> 10)
        return SimpleNamespace(next_integrator=next_integrator, total=total, clamped=clamped,
                               next_fine=next_fine, next_average=next_average, dither=dither,
                               held_code=held_code)

    def rise(self, error, saturated, update, hold, load, load_level, pull_in, shift_down, shift_up, shift_codes,
             k, kp, ki):
        wires = self.wires(error, saturated, update, shift_up, shift_down, shift_codes)
        changes = {}

        # Gain products, a cycle ahead
        changes["ki_k"] = (ki * k) & 0x7FFFFFF
        changes["ki_k_boost"] = ((ki * k) << 4) & 0x7FFFFFF
        changes["output_k"] = (ki * k + ((kp * k) << 6)) & 0x7FFFFFF
        changes["output_k_boost"] = (((ki * k) << 4) + ((kp * k) << 7)) & 0x7FFFFFF

        if load:
            changes.update(integrator=load_level << (FRAC - 3), average=load_level << 7, fine=load_level >> 3,
                           residue=(load_level & 7) << 7, boost=0, calm=0, calm_limit=self.CALM_CYCLES - 1,
                           pull_in=self.PULL_IN_CYCLES if pull_in else 0)
        elif hold:
            changes["fine"] = 255 if wires.held_code >> 8 else wires.held_code & 0xFF
            changes["residue"] = wires.dither & 0x3FF
        elif update or shift_up or shift_down:
            changes.update(integrator=wires.next_integrator, fine=wires.next_fine, average=wires.next_average)
            if not wires.clamped:
                changes["residue"] = (wires.total >> (FRAC - 10)) & 0x3FF

            # Count the samples of the pull-in, which a band move ends
            if shift_up or shift_down:
                changes["pull_in"] = 0
            elif update and self.pull_in:
                changes["pull_in"] = self.pull_in - 1

            # Raise the gains while saturated and after a band move
            if shift_up or shift_down:
                changes.update(boost=1, calm=0, calm_limit=self.MOVE_CYCLES - 1)
            elif update:
                if saturated:
                    changes.update(boost=1, calm=0, calm_limit=self.CALM_CYCLES - 1)
                elif self.boost:
                    changes["calm"] = (self.calm + 1) & 0x3F
                    if self.calm == self.calm_limit:
                        changes["boost"] = 0
        self.take(changes)


class Search(Register):
    UPPER_SAMPLES = 3
    LOWER_SAMPLES = 8
    IDLE, WAIT, OBSERVE = range(3)

    def reset(self):
        self.state = self.IDLE
        self.code = 0x200
        self.bit_index = 9
        self.probing = 0
        self.count = 0
        self.first = 0
        self.in_range = 0
        self.saturation_seen = 0
        self.saturation_slow = 0
        self.align = 0
        self.done = 0
        self.slow = 0

    @property
    def band(self):
        return self.code >> 4

    @property
    def fine(self):
        return 128 if self.bit_index >= 4 else ((self.code & 0xF) << 4) | 8

    def verdict(self, error, saturated, ref_led):
        if saturated:
            return ref_led
        if self.saturation_seen:
            return self.saturation_slow
        return int(error > self.first)

    def rise(self, start, probe, error, saturated, ref_led, sample):
        changes = dict(align=0, done=0)
        window = self.UPPER_SAMPLES if (self.probing or self.bit_index >= 2) else self.LOWER_SAMPLES
        verdict = self.verdict(error, saturated, ref_led)

        if start or probe:
            if start:
                changes.update(code=0x200, bit_index=9)
            changes.update(probing=int(probe and not start), align=1, state=self.WAIT)
        elif self.state == self.WAIT:
            if sample:
                changes.update(first=error, in_range=int(not saturated), count=1, saturation_seen=0,
                         state=self.OBSERVE)
        elif self.state == self.OBSERVE:
            if sample:
                changes["count"] = (self.count + 1) & 0xF
                if not saturated:
                    changes["in_range"] = 1
                elif self.in_range:
                    changes.update(saturation_seen=1, saturation_slow=ref_led)

                # Keep the bit when the DCO is slow, then try the next
                if self.count == ((window - 1) & 0xF):
                    if self.probing:
                        changes.update(slow=verdict, done=1, state=self.IDLE)
                    else:
                        code = self.code
                        if not verdict:
                            code = set_bit(code, self.bit_index, 0)
                        if self.bit_index == 0:
                            changes.update(slow=verdict, done=1, state=self.IDLE)
                        else:
                            code = set_bit(code, self.bit_index - 1, 1)
                            changes.update(bit_index=self.bit_index - 1, align=1, state=self.WAIT)
                        changes["code"] = code
        self.take(changes)


class Divider(Register):
    NUMERATOR_BITS = 20
    DENOMINATOR_BITS = 12

    def reset(self):
        self.remainder = 0
        self.quotient = 0
        self.count = 0
        self.busy = 0
        self.done = 0

    def rise(self, start, numerator, denominator):
        changes = dict(done=0)
        trial = (self.remainder << 1) | (self.quotient >> 19)
        if start:
            changes.update(remainder=0, quotient=numerator, count=20, busy=1)
        elif self.busy:
            if trial >= denominator:
                changes["remainder"] = (trial - denominator) & 0xFFF
                changes["quotient"] = ((self.quotient << 1) | 1) & 0xFFFFF
            else:
                changes["remainder"] = trial & 0xFFF
                changes["quotient"] = (self.quotient << 1) & 0xFFFFF
            changes["count"] = (self.count - 1) & 0x1F
            if self.count == 1:
                changes.update(busy=0, done=1)
        self.take(changes)


class Normalise(Register):
    STEP = 32
    PAIRS = 8
    PULSES = 8
    LIFT = 6
    GAIN_NOMINAL = 287
    K_NUMERATOR = GAIN_NOMINAL * STEP * PAIRS
    HALF_STEP = STEP // 2
    K_MIN = 64
    K_MAX = 1024
    STEP_SCALE = 2 * STEP * PAIRS // PULSES
    IDLE, FINE_STEPS, BAND_STEPS, LEAD_OUT, TAIL, DIVIDE_GAIN, DIVIDE_STEP = range(7)
    NONE, FINE_UP, FINE_DOWN, BAND_UP, BAND_DOWN = range(5)

    def __init__(self):
        self.divider = Divider()

    def reset(self):
        self.divider.reset()
        self.state = self.IDLE
        self.tag_now = self.NONE
        self.tag_before = self.NONE
        self.index = 0
        self.slot = 0
        self.creep = 0
        self.tail_wait = 0
        self.band_free = 0
        self.error_before = 0
        self.fine_sum = 0
        self.band_sum = 0
        self.spoilt = 0
        self.band = 0
        self.fine = 0
        self.active = 0
        self.done = 0
        self.k = 256
        self.bandstep = 0
        self.fail = 0
        self.divide_start = 0
        self.numerator = 0
        self.denominator = 0

    @staticmethod
    def creep_level(fine_sum):
        """Creep code of 4 x level codes below c, from the phase moved by the first two fine steps (about 64 G)."""
        if fine_sum >= 16:
            return 0
        if fine_sum >= 8:
            return 1
        return 2

    def rise(self, start, band_lock, fine_lock, bandstep_prior, error, saturated, sample):
        changes = dict(done=0, divide_start=0)
        drop = self.error_before - error
        next_index = (self.index + 1) & 0x3F
        pulse_phase = (next_index - 1) & 3
        band_size = (-self.band_sum if self.band_sum < 0 else self.band_sum) & 0xFFF
        fine_free = self.STEP <= fine_lock <= 255 - self.STEP
        fine_down = 0 if fine_lock < self.STEP else fine_lock - self.STEP
        fine_up = 255 if fine_lock > 255 - self.STEP else fine_lock + self.STEP
        fine_lead = max(fine_lock - self.STEP - self.LIFT, 0)
        half_prior = bandstep_prior >> 1 if self.band_free and bandstep_prior else self.STEP
        creeps = 4 * (self.PAIRS - 1) * self.creep
        fine_rise = min(max(fine_lock + 3 * self.HALF_STEP + self.LIFT - half_prior + creeps, 0), 255)
        creep = self.creep_level(self.fine_sum) if self.index == 0 else self.creep
        quotient = self.divider.quotient
        divide_done = self.divider.done

        # Sum the phase change that each test code caused two edges later
        changes["error_before"] = error
        changes["tag_before"] = self.tag_now
        if self.tag_before == self.FINE_UP:
            changes["fine_sum"] = signed(self.fine_sum + drop, 13)
        elif self.tag_before == self.FINE_DOWN:
            changes["fine_sum"] = signed(self.fine_sum - drop, 13)
        elif self.tag_before == self.BAND_UP:
            changes["band_sum"] = signed(self.band_sum + drop, 13)
        elif self.tag_before == self.BAND_DOWN:
            changes["band_sum"] = signed(self.band_sum - drop, 13)
        if self.tag_before != self.NONE and (saturated or not sample):
            changes["spoilt"] = 1

        if self.state == self.IDLE:
            if start and not fine_free:
                changes.update(k=self.K_MAX, fail=1, bandstep=bandstep_prior, done=1)
            elif start:
                changes.update(fine_sum=0, band_sum=0, spoilt=0, fail=0, index=0, slot=0,
                               band_free=int(band_lock not in (0, 63)), band=band_lock, fine=fine_lead,
                               tag_now=self.NONE, active=1, state=self.FINE_STEPS)

        # Groups of fine steps +D, +D, -D, -D from D + LIFT above lock, each followed by a creep code, then a
        # rise that centres the band pulses on lock by the band step in use
        elif self.state == self.FINE_STEPS:
            changes["slot"] = 0 if self.slot == 4 else self.slot + 1
            if self.slot < 2:
                changes.update(fine=fine_up, tag_now=self.FINE_UP)
            elif self.slot < 4:
                changes.update(fine=fine_down, tag_now=self.FINE_DOWN)
            elif next_index < self.PAIRS:
                changes.update(index=next_index, creep=creep, fine=(fine_lock - 4 * creep) & 0xFF,
                               tag_now=self.NONE)
            else:
                changes.update(index=0 if self.band_free else 4 * self.PULSES, fine=fine_rise,
                               tag_now=self.NONE, state=self.BAND_STEPS)

        # Band pulses with the fine code moved against them
        elif self.state == self.BAND_STEPS:
            changes["index"] = next_index
            if next_index > 4 * self.PULSES:
                changes.update(band=band_lock, fine=(fine_lock + self.HALF_STEP) & 0xFF, tag_now=self.NONE,
                               state=self.LEAD_OUT)
            elif pulse_phase == 0:
                changes.update(band=(band_lock + 1) & 0x3F, fine=fine_down, tag_now=self.BAND_UP)
            elif pulse_phase == 2:
                changes.update(band=(band_lock - 1) & 0x3F, fine=fine_up, tag_now=self.BAND_DOWN)
            elif pulse_phase == 3:
                changes.update(band=band_lock, fine=(fine_lock + 1) & 0xFF, tag_now=self.NONE)
            else:
                changes.update(band=band_lock, fine=fine_lock, tag_now=self.NONE)

        elif self.state == self.LEAD_OUT:
            changes.update(band=band_lock, fine=fine_lock, tail_wait=1, state=self.TAIL)

        # Wait for the last sample, then divide
        elif self.state == self.TAIL:
            changes["tail_wait"] = 0
            if not self.tail_wait:
                if self.fine_sum <= 0:
                    changes.update(k=self.K_MAX, fail=1, bandstep=bandstep_prior, active=0, done=1,
                                   state=self.IDLE)
                else:
                    fine_half = ((self.fine_sum & 0x1FFF) >> 1) & 0xFFF
                    changes.update(numerator=(self.K_NUMERATOR + fine_half) & 0xFFFFF,
                             denominator=self.fine_sum & 0xFFF, divide_start=1, state=self.DIVIDE_GAIN)

        # Clamp k to 1/4 to 4
        elif self.state == self.DIVIDE_GAIN:
            if divide_done:
                if quotient < self.K_MIN:
                    changes.update(k=self.K_MIN, fail=1)
                elif quotient > self.K_MAX:
                    changes.update(k=self.K_MAX, fail=1)
                else:
                    changes.update(k=quotient & 0x7FF, fail=self.spoilt)
                if self.band_free:
                    fine_half = ((self.fine_sum & 0x1FFF) >> 1) & 0xFFF
                    changes.update(numerator=(band_size * self.STEP_SCALE + fine_half) & 0xFFFFF, divide_start=1,
                             state=self.DIVIDE_STEP)
                else:
                    changes.update(bandstep=bandstep_prior, active=0, done=1, state=self.IDLE)

        # Band step, D + band sum x STEP_SCALE / fine sum
        elif self.state == self.DIVIDE_STEP:
            if divide_done:
                if self.band_sum >= 0:
                    if quotient > 255 - self.STEP:
                        changes["bandstep"] = 255
                    else:
                        changes["bandstep"] = ((quotient & 0xFF) + self.STEP) & 0xFF
                elif quotient < self.STEP:
                    changes["bandstep"] = (self.STEP - quotient) & 0xFF
                else:
                    changes["bandstep"] = bandstep_prior
                changes.update(active=0, done=1, state=self.IDLE)
        else:
            changes["state"] = self.IDLE

        self.divider.rise(self.divide_start, self.numerator, self.denominator)
        self.take(changes)


class LockDetect(Register):
    LOCK_CYCLES = 32
    LOCK_LIMIT = 2
    WIDE_LIMIT = 6
    WIDE_CYCLES = 16
    SAT_CYCLES = 4
    BLANK_CYCLES = 128
    MOVE_BLANK_CYCLES = 32
    SETTLE_CYCLES = 256
    SETTLE_LIMIT = 20

    def reset(self):
        self.near_count = 0
        self.wide_count = 0
        self.sat_count = 0
        self.blank = 0
        self.settle = 0
        self.locked = 0
        self.loss = 0

    def rise(self, error, saturated, update, clear, freeze, moved):
        changes = dict(loss=0)
        magnitude = (-error) & 0xFF if error < 0 else error
        near = not saturated and magnitude <= self.LOCK_LIMIT
        limit = self.SETTLE_LIMIT if self.settle != 0 else self.WIDE_LIMIT
        wide = saturated or magnitude > limit

        if clear:
            changes.update(near_count=0, wide_count=0, sat_count=0, blank=self.BLANK_CYCLES, settle=0, locked=0)
        elif not freeze:
            if self.blank != 0:
                changes["blank"] = self.blank - 1

            # Blank loss after a band move, then widen the window until lock holds again
            if moved:
                changes.update(wide_count=0, sat_count=0, settle=self.SETTLE_CYCLES)
                if self.blank < self.MOVE_BLANK_CYCLES:
                    changes["blank"] = self.MOVE_BLANK_CYCLES
            elif self.settle != 0:
                if update and near and self.near_count == self.LOCK_CYCLES - 1:
                    changes["settle"] = 0
                else:
                    changes["settle"] = self.settle - 1

            if update:
                if not near or moved:
                    changes["near_count"] = 0
                elif self.near_count != self.LOCK_CYCLES:
                    changes["near_count"] = self.near_count + 1
                if not self.locked and near and self.near_count == self.LOCK_CYCLES - 1:
                    changes["locked"] = 1

                # Count wide and saturated samples once the pull-in is over
                if self.locked and self.blank == 0 and not moved:
                    changes["wide_count"] = (self.wide_count + 1) & 0x1F if wide else 0
                    changes["sat_count"] = (self.sat_count + 1) & 0x7 if saturated else 0
                    if ((wide and self.wide_count == self.WIDE_CYCLES - 1)
                            or (saturated and self.sat_count == self.SAT_CYCLES - 1)):
                        changes.update(locked=0, loss=1, near_count=0, wide_count=0, sat_count=0)
        self.take(changes)


class RefWatchdog(Register):
    LIMIT = 8

    def reset(self):
        self.toggle = 0
        self.seen = 0
        self.count = 0
        self.ref_lost = 0

    def rise_ref(self):
        self.toggle ^= 1

    # Count divider cycles without a toggle
    def rise_div(self):
        changes = dict(seen=((self.seen << 1) | self.toggle) & 0x7)
        if bit(self.seen, 2) != bit(self.seen, 1):
            changes.update(count=0, ref_lost=0)
        elif self.count != self.LIMIT:
            changes["count"] = self.count + 1
            if self.count == self.LIMIT - 1:
                changes["ref_lost"] = 1
        self.take(changes)


class Regs(Register):
    def reset(self):
        self.start = 0
        self.mode = 0
        self.request = 0
        self.n_request = 12
        self.preset_range = 0
        self.preset_band = 32
        self.preset_fine = 128
        self.preset_k = 256
        self.preset_bandstep = 0
        self.kp = 64
        self.ki = 64
        self.target = 20
        self.table_index = 0
        self.loss_sticky = 0
        self.cal_fail_sticky = 0
        self.refused_sticky = 0
        self.fail_n = 0

    @property
    def table_entry(self):
        return self.table_index

    @staticmethod
    def legal(paddr, pwdata):
        """Whether a write of pwdata to paddr lies in its register's range."""
        if paddr == N_REQUEST:
            return N_FIRST <= (pwdata & 0x1F) <= N_LAST and pwdata >> 5 == 0
        if paddr == LOOP:
            kp, ki, target = pwdata & 0xFF, (pwdata >> 8) & 0xFF, (pwdata >> 16) & 0x3F
            return (KP_MIN <= kp <= KP_MAX and KI_MIN <= ki <= kp and TARGET_MIN <= target <= TARGET_MAX
                    and pwdata >> 22 == 0)
        if paddr == TABLE_INDEX:
            return (pwdata & 0xF) <= N_LAST - N_FIRST and pwdata >> 4 == 0
        return True

    @staticmethod
    def decode(bus):
        psel, penable, pwrite, paddr, pwdata = bus
        access = psel and penable
        write = access and pwrite
        legal = Regs.legal(paddr, pwdata)
        refused = write and not legal
        pslverr = int(bool(access and (paddr not in MAPPED or refused)))
        return write, legal, refused, pslverr

    def rise(self, bus, loss_event, cal_fail_event, cal_fail_n):
        psel, penable, pwrite, paddr, pwdata = bus
        write, legal, refused, _ = self.decode(bus)
        changes = dict(start=0, request=0)

        # Decode writes, leaving a register unchanged by a value out of its range
        if write and legal:
            if paddr == CONTROL:
                changes.update(mode=pwdata & 3, start=1)
            elif paddr == N_REQUEST:
                changes.update(n_request=pwdata & 0x1F, request=1)
            elif paddr == PRESET:
                changes.update(preset_range=pwdata & 3, preset_band=(pwdata >> 8) & 0x3F,
                         preset_fine=(pwdata >> 16) & 0xFF)
            elif paddr == PRESET_GAIN:
                changes.update(preset_k=pwdata & 0x7FF, preset_bandstep=(pwdata >> 16) & 0xFF)
            elif paddr == LOOP:
                changes.update(kp=pwdata & 0xFF, ki=(pwdata >> 8) & 0xFF, target=(pwdata >> 16) & 0x3F)
            elif paddr == TABLE_INDEX:
                changes["table_index"] = pwdata & 0xF

        # Hold sticky flags until a one is written
        clearing = write and paddr == STATUS
        if loss_event:
            changes["loss_sticky"] = 1
        elif clearing and bit(pwdata, 9):
            changes["loss_sticky"] = 0
        if cal_fail_event:
            changes.update(cal_fail_sticky=1, fail_n=cal_fail_n)
        elif clearing and bit(pwdata, 10):
            changes["cal_fail_sticky"] = 0
        if refused:
            changes["refused_sticky"] = 1
        elif clearing and bit(pwdata, 11):
            changes["refused_sticky"] = 0
        self.take(changes)

    def read(self, bus, status):
        psel, _, _, paddr, _ = bus
        if not psel:
            return 0
        if paddr == CONTROL:
            return self.mode
        if paddr == N_REQUEST:
            return self.n_request
        if paddr == PRESET:
            return (self.preset_fine << 16) | (self.preset_band << 8) | self.preset_range
        if paddr == PRESET_GAIN:
            return (self.preset_bandstep << 16) | self.preset_k
        if paddr == LOOP:
            return (self.target << 16) | (self.ki << 8) | self.kp
        if paddr == STATUS:
            return ((status.n_active << 24) | (self.fail_n << 16) | (status.ref_lost << 12)
                    | (self.refused_sticky << 11) | (self.cal_fail_sticky << 10) | (self.loss_sticky << 9)
                    | (status.lock << 8) | status.state_code)
        if paddr == CODES:
            return (status.dco_fine << 16) | (status.dco_band << 8) | status.dco_range
        if paddr == GAIN:
            return (status.bandstep_active << 16) | status.k_active
        if paddr == TABLE_INDEX:
            return self.table_index
        if paddr == TABLE_CODES:
            entry = self.table_entry
            return ((bit(status.valid_mask, entry) << 31) | (bit(status.failed_mask, entry) << 30)
                    | ((status.entry_level & 3) << 16) | ((status.entry_level >> 2) << 8) | status.entry_band)
        if paddr == TABLE_GAIN:
            return (status.entry_bandstep << 16) | status.entry_k
        if paddr == TABLE_STATUS:
            return (status.failed_mask << 16) | status.valid_mask
        return 0


class Sequencer(Register):
    SYNC_CYCLES = 2
    SAMPLE_LATENCY = 2
    RAIL_MARGIN = 32
    RAIL_CYCLES = 16
    PRELOCK_CYCLES = 1024
    TRACK_MARGIN = 32
    TRACK_COOLDOWN = 64
    RESEARCH_CYCLES = 16

    def __init__(self, bias_cycles, range_margin_bands):
        self.bias_cycles = bias_cycles
        self.probe_band = 63 - range_margin_bands
        self.count_mask = (1 << (max(bias_cycles, self.PRELOCK_CYCLES) - 1).bit_length()) - 1

    def reset(self):
        self.state = IDLE
        self.range_q = 0
        self.band_q = 32
        self.cal_n = N_FIRST
        self.sweep = 0
        self.count = 0
        self.moves = 0
        self.tried_first = 0
        self.tried_second = 0
        self.rail_count = 0
        self.research_count = 0
        self.cooldown = 0
        self.align_now = 0
        self.retry = 0
        self.researching = 0
        self.last_band = 0
        self.last_fine = 0
        self.relearn_armed = 0
        self.move_down = 0
        self.move_level = 0
        self.move_step = 0
        self.learned = 0
        self.learned_step = 0
        self.n_active = N_FIRST
        self.k_active = 256
        self.bandstep_active = 0
        self.loss_event = 0
        self.cal_fail_event = 0
        self.cal_fail_n = 0
        self.valid_mask = 0
        self.failed_mask = 0
        self.table_band = [0] * 12
        self.table_level = [0] * 12
        self.table_k = [0] * 12
        self.table_step = [0] * 12
        self.scan_index = 0
        self.scan_best = 0x7F
        self.scan_step = 0
        self.scan_found = 0
        self.filter_shift_codes = 0
        self.div_sync = 1
        self.valid_q = 0
        self.align_count = 0
        self.lost_sync = 0
        self.div_p = 3
        self.div_s = 0

    # Update P and S on the falling edge
    def fall(self):
        self.div_p = (self.n_active >> 2) & 7
        self.div_s = self.n_active & 3

    def wires(self, regs, error, saturated, ref_lost, filter_fine, filter_level, search, normalise, lock):
        wires = SimpleNamespace()
        state = self.state
        wires.active_index = (self.n_active - N_FIRST) & 0xF
        wires.cal_index = (self.cal_n - N_FIRST) & 0xF
        wires.enter_index = (regs.n_request - N_FIRST) & 0xF
        wires.enter_valid = bit(self.valid_mask, wires.enter_index)
        wires.enter_failed = bit(self.failed_mask, wires.enter_index)

        # Decode commands
        start = regs.start
        wires.go_startup = start and regs.mode == MODE_STARTUP
        wires.go_preset = start and regs.mode == MODE_PRESET
        wires.go_manual = start and regs.mode == MODE_MANUAL
        wires.go_idle = start and regs.mode == MODE_IDLE

        # Wait for the bias, choose the range
        wires.bias_done = state == BIAS and self.count == self.bias_cycles - 1
        wires.range_pick = state == RANGE and search.done and (not search.slow or self.range_q == 3)
        wires.range_next = state == RANGE and search.done and not wires.range_pick
        wires.search_end = state == SEARCH and search.done

        # Re-align, first sample after the latency
        wires.align_request = self.align_now or search.align
        wires.sample = self.valid_q and not wires.align_request

        # Move the band in pre-lock when the code sits near a rail
        wires.near_rail = filter_fine < self.RAIL_MARGIN or filter_fine > 255 - self.RAIL_MARGIN
        wires.rail_hit = (state == PRELOCK and wires.sample and wires.near_rail
                      and self.rail_count == self.RAIL_CYCLES - 1)
        wires.move_up = filter_fine > 127
        wires.move_band = (self.band_q + 1) & 0x3F if wires.move_up else (self.band_q - 1) & 0x3F
        wires.move_ok = (self.moves != 2
                     and (self.band_q != 63 if wires.move_up else self.band_q != 0)
                     and wires.move_band != self.tried_first
                     and (self.moves == 0 or wires.move_band != self.tried_second))
        wires.move_now = wires.rail_hit and wires.move_ok
        shift = self.filter_shift_codes
        if shift == 0:
            wires.move_code = 128
        elif wires.move_up:
            wires.move_code = filter_fine - shift if filter_fine > shift + self.RAIL_MARGIN else self.RAIL_MARGIN
        else:
            wires.move_code = (filter_fine + shift if filter_fine + shift < 256 - self.RAIL_MARGIN
                           else 255 - self.RAIL_MARGIN)

        wires.prelock_fail = state == PRELOCK and ((wires.rail_hit and not wires.move_ok)
                                               or self.count == self.PRELOCK_CYCLES - 1)
        wires.prelock_done = (state == PRELOCK and not wires.prelock_fail and lock.locked
                          and not wires.near_rail and self.rail_count == 0)
        wires.norm_end = state == NORMALISE and normalise.done

        # Search once more before failing an entry that was valid
        wires.prelock_retry = wires.prelock_fail and self.retry
        wires.prelock_give_up = wires.prelock_fail and not self.retry

        # Return a failed re-search to the last locked codes
        wires.restore = wires.prelock_give_up and self.researching

        # End a calibration with the next N or the requested N
        wires.cal_end = wires.prelock_give_up or wires.norm_end
        wires.cal_next = wires.cal_end and self.sweep and self.cal_n != N_LAST
        wires.cal_here = wires.cal_end and not wires.cal_next and regs.n_request == self.cal_n

        # Detect tracking events
        lost_event = bit(self.lost_sync, 1) and not bit(self.lost_sync, 2)
        wires.lost_event = lost_event
        wires.hop = (state in (TRACK, HOLD) and regs.request and not start
                 and not (state == TRACK and regs.n_request == self.n_active))
        wires.enter = wires.hop or (wires.cal_end and not wires.cal_next and not wires.cal_here)
        wires.track_loss = state == TRACK and not wires.hop and (lock.loss or lost_event)
        wires.research = (state == TRACK and not wires.hop and not wires.track_loss and wires.sample and saturated
                      and filter_fine in (0, 255) and self.research_count == self.RESEARCH_CYCLES - 1)

        # Move the band in tracking, locked or not, while e is in range
        track_move = (state == TRACK and not wires.hop and not wires.track_loss and not wires.research
                      and wires.sample
                      and not saturated and shift != 0 and self.cooldown == 0)
        wires.shift_down_now = track_move and filter_fine < self.TRACK_MARGIN and self.band_q != 0
        wires.shift_up_now = track_move and filter_fine > 255 - self.TRACK_MARGIN and self.band_q != 63
        wires.lock_moved = wires.shift_up_now or wires.shift_down_now

        # Load the filter with three fractional bits, a stored level at the middle of its quarter code
        wires.filter_load = 0
        wires.filter_pull_in = 0
        wires.filter_level_load = filter_fine << 3
        if wires.go_preset:
            wires.filter_load, wires.filter_level_load = 1, regs.preset_fine << 3
        elif wires.search_end:
            wires.filter_load, wires.filter_level_load = 1, search.fine << 3
        elif wires.move_now:
            wires.filter_load, wires.filter_level_load = 1, wires.move_code << 3
        elif wires.enter and wires.enter_valid:
            wires.filter_load, wires.filter_level_load = 1, (self.table_level[wires.enter_index] << 1) | 1
            wires.filter_pull_in = 1
        elif wires.restore:
            wires.filter_load, wires.filter_level_load = 1, self.last_fine << 3

        # Relearn the band step once the move has settled
        wires.relearn_now = state == TRACK and self.relearn_armed and not wires.filter_load and self.cooldown == 1
        if self.move_down:
            level_change = filter_level - self.move_level
        else:
            level_change = self.move_level - filter_level
        wires.relearned = (signed(level_change + 2, 11) >> 2) & 0x1FF
        step = self.move_step
        wires.relearn_ok = (level_change >= 0 and step - (step >> 2) <= wires.relearned <= step + (step >> 2)
                        and wires.relearned <= 255)

        # Scan the table for the nearest band step
        if filter_fine > 127:
            step_centre = (self.band_q << 1) | 1
        else:
            step_centre = ((self.band_q << 1) - 1) & 0x7F
        entry_centre = self.table_band[self.scan_index] << 1
        if entry_centre > step_centre:
            wires.scan_distance = entry_centre - step_centre
        else:
            wires.scan_distance = (step_centre - entry_centre) & 0x7F
        wires.scan_hit = (bit(self.valid_mask, self.scan_index) and self.table_step[self.scan_index] != 0
                      and wires.scan_distance < self.scan_best)

        # Start sub-blocks
        wires.search_probe = wires.bias_done or wires.range_next
        wires.search_start = not start and (wires.range_pick or wires.cal_next or wires.research
                                            or wires.prelock_retry
                                        or (wires.enter and not wires.enter_valid and not wires.enter_failed))
        wires.norm_start = wires.prelock_done
        wires.filter_update = (wires.sample and not (state == PRELOCK and wires.prelock_done)
                           and state in (PRELOCK, TRACK))
        wires.filter_hold = state == NORMALISE
        wires.lock_clear = wires.align_request or start or wires.enter
        wires.lock_freeze = state == NORMALISE
        return wires

    def outputs(self, search, normalise, filter_fine, regs, locked, ref_lost):
        out = SimpleNamespace(dco_range=self.range_q, dco_band=self.band_q, dco_fine=filter_fine)
        if self.state == MANUAL:
            out.dco_range, out.dco_band, out.dco_fine = regs.preset_range, regs.preset_band, regs.preset_fine
        elif self.state == RANGE:
            out.dco_band, out.dco_fine = self.probe_band, 128
        elif self.state == SEARCH:
            out.dco_band, out.dco_fine = search.band, search.fine
        elif self.state == NORMALISE and normalise.active:
            out.dco_band, out.dco_fine = normalise.band, normalise.fine
        out.lock = int(self.state == TRACK and bool(locked) and not ref_lost and self.lost_sync == 0)
        index = regs.table_entry
        out.entry_band = self.table_band[index]
        out.entry_level = self.table_level[index]
        out.entry_k = self.table_k[index]
        out.entry_bandstep = self.table_step[index]
        return out

    def rise(self, wires, regs, saturated, ref_lost, filter_fine, filter_level, search, normalise, lock):
        changes = {}
        state = self.state

        # Scan one table entry a cycle
        if self.scan_index == 11:
            changes.update(scan_index=0, scan_best=0x7F, scan_found=0)
            if wires.relearn_now and wires.relearn_ok:
                changes["filter_shift_codes"] = wires.relearned & 0xFF
            elif self.learned:
                changes["filter_shift_codes"] = self.learned_step
            elif wires.scan_hit:
                changes["filter_shift_codes"] = self.table_step[self.scan_index]
            elif self.scan_found:
                changes["filter_shift_codes"] = self.scan_step
            else:
                changes["filter_shift_codes"] = self.bandstep_active
        else:
            changes["scan_index"] = self.scan_index + 1
            if wires.scan_hit:
                changes.update(scan_best=wires.scan_distance, scan_step=self.table_step[self.scan_index],
                               scan_found=1)
            if wires.relearn_now and wires.relearn_ok:
                changes["filter_shift_codes"] = wires.relearned & 0xFF

        # Re-align with sync high for SYNC_CYCLES
        if state in (IDLE, BIAS):
            changes.update(div_sync=1, valid_q=0, align_count=0)
        elif wires.align_request:
            changes.update(div_sync=1, valid_q=0, align_count=1)
        elif self.align_count != 0:
            changes["align_count"] = (self.align_count + 1) & 7
            if self.align_count == self.SYNC_CYCLES:
                changes["div_sync"] = 0
            if self.align_count == self.SYNC_CYCLES + self.SAMPLE_LATENCY - 1:
                changes.update(valid_q=1, align_count=0)

        # Bring the reference-loss flag over
        changes["lost_sync"] = ((self.lost_sync << 1) | ref_lost) & 7

        valid_mask = self.valid_mask
        failed_mask = self.failed_mask
        table_band = list(self.table_band)
        table_level = list(self.table_level)
        table_k = list(self.table_k)
        table_step = list(self.table_step)

        changes.update(align_now=0, loss_event=0, cal_fail_event=0, count=(self.count + 1) & self.count_mask)
        if self.cooldown != 0:
            changes["cooldown"] = self.cooldown - 1

        # Keep a learned band step only while tracking the same entry
        if wires.filter_load or state != TRACK:
            changes.update(relearn_armed=0, learned=0)

        # Note the codes while locked
        if state == TRACK and lock.locked:
            changes.update(last_band=self.band_q, last_fine=filter_fine)

        # Act on commands from the register block
        if wires.go_startup:
            changes.update(state=BIAS, count=0, retry=0, researching=0, range_q=0, k_active=regs.preset_k,
                     bandstep_active=regs.preset_bandstep)
            valid_mask = 0
            failed_mask = 0
        elif wires.go_preset:
            changes.update(state=TRACK, range_q=regs.preset_range, band_q=regs.preset_band, k_active=regs.preset_k,
                     bandstep_active=regs.preset_bandstep, n_active=regs.n_request, research_count=0,
                     cooldown=0, align_now=1, last_band=regs.preset_band, last_fine=regs.preset_fine)
        elif wires.go_manual:
            changes.update(state=MANUAL, n_active=regs.n_request, align_now=1)
        elif wires.go_idle:
            changes["state"] = IDLE
        else:
            if state == MANUAL:
                if regs.request:
                    changes["n_active"] = regs.n_request
            elif state == BIAS:
                if wires.bias_done:
                    changes.update(state=RANGE, range_q=0, band_q=self.probe_band, n_active=N_LAST)
            elif state == RANGE:
                if wires.range_next:
                    changes["range_q"] = (self.range_q + 1) & 3
                if wires.range_pick:
                    changes.update(state=SEARCH, sweep=1, cal_n=N_FIRST, n_active=N_FIRST)
            elif state == SEARCH:
                if wires.search_end:
                    changes.update(state=PRELOCK, band_q=search.band, tried_first=search.band, moves=0,
                                   rail_count=0,
                             count=0, align_now=1)
            elif state == PRELOCK:
                if wires.sample:
                    changes["rail_count"] = (self.rail_count + 1) & 0x1F if wires.near_rail else 0
                if wires.move_now:
                    changes.update(band_q=wires.move_band, moves=(self.moves + 1) & 3, rail_count=0, count=0,
                                   align_now=1)
                    if self.moves == 0:
                        changes["tried_second"] = wires.move_band
                elif wires.prelock_done:
                    changes["state"] = NORMALISE
            elif state == TRACK:
                if wires.sample:
                    at_rail = saturated and filter_fine in (0, 255)
                    changes["research_count"] = (self.research_count + 1) & 0x1F if at_rail else 0
                if wires.track_loss:
                    loss_event = int(bool(lock.loss or (wires.lost_event and lock.locked)))
                    changes.update(loss_event=loss_event, align_now=1)
                if wires.shift_up_now:
                    changes.update(band_q=(self.band_q + 1) & 0x3F, cooldown=self.TRACK_COOLDOWN)
                elif wires.shift_down_now:
                    changes.update(band_q=(self.band_q - 1) & 0x3F, cooldown=self.TRACK_COOLDOWN)

                # Note where the move started, to relearn its step
                if wires.shift_up_now or wires.shift_down_now:
                    changes.update(relearn_armed=1, move_down=int(bool(wires.shift_down_now)),
                                   move_level=filter_level,
                             move_step=self.filter_shift_codes)
                if wires.relearn_now:
                    changes["relearn_armed"] = 0
                    if wires.relearn_ok:
                        step = wires.relearned & 0xFF
                        changes.update(learned=1, learned_step=step, bandstep_active=step)
                if wires.research:
                    was_valid = bit(self.valid_mask, wires.active_index)
                    changes.update(state=SEARCH, sweep=0, cal_n=self.n_active, retry=was_valid,
                                   researching=was_valid)

            # Search again, once, for an entry that was valid
            if wires.prelock_retry:
                changes.update(state=SEARCH, retry=0)

            # Store the outcome of a calibration
            if wires.prelock_give_up:
                valid_mask = set_bit(valid_mask, wires.cal_index, 0)
                failed_mask = set_bit(failed_mask, wires.cal_index, 1)
                changes.update(cal_fail_event=1, cal_fail_n=self.cal_n, researching=0)
            if wires.restore:
                changes["band_q"] = self.last_band
            if wires.norm_end:
                table_band[wires.cal_index] = self.band_q
                table_level[wires.cal_index] = filter_level
                table_k[wires.cal_index] = normalise.k
                table_step[wires.cal_index] = normalise.bandstep
                valid_mask = set_bit(valid_mask, wires.cal_index, 1)
                failed_mask = set_bit(failed_mask, wires.cal_index, 0)
                changes.update(k_active=normalise.k, bandstep_active=normalise.bandstep, researching=0,
                               last_band=self.band_q, last_fine=filter_fine)
                if normalise.fail:
                    changes.update(cal_fail_event=1, cal_fail_n=self.cal_n)

            # Go on with the sweep, or settle at the requested N
            if wires.cal_next:
                changes.update(state=SEARCH, cal_n=(self.cal_n + 1) & 0x1F, n_active=(self.cal_n + 1) & 0x1F)
            elif wires.cal_here:
                if wires.norm_end:
                    changes.update(state=TRACK, research_count=0)
                else:
                    changes["state"] = HOLD

            # Keep the codes of the N being left while it is locked
            if wires.hop and state == TRACK and lock.locked:
                index = wires.active_index
                table_band[index] = self.band_q
                table_level[index] = filter_level
                table_k[index] = self.k_active
                table_step[index] = self.bandstep_active
                valid_mask = set_bit(valid_mask, index, 1)
                failed_mask = set_bit(failed_mask, index, 0)

            # Load a valid entry, calibrate a new N, or hold
            if wires.enter:
                index = wires.enter_index
                if wires.enter_valid:
                    changes.update(state=TRACK, band_q=self.table_band[index], k_active=self.table_k[index],
                             bandstep_active=self.table_step[index], n_active=regs.n_request, research_count=0,
                             cooldown=0, align_now=1, last_band=self.table_band[index],
                             last_fine=self.table_level[index] >> 2)
                elif wires.enter_failed:
                    changes["state"] = HOLD
                else:
                    changes.update(state=SEARCH, sweep=0, retry=0, researching=0, cal_n=regs.n_request,
                                   n_active=regs.n_request)

        changes.update(valid_mask=valid_mask & 0xFFF, failed_mask=failed_mask & 0xFFF, table_band=table_band,
                 table_level=table_level, table_k=table_k, table_step=table_step)
        self.take(changes)


class CtrlPort:
    """One reference period a call: the falling edge captures the TDC word, the
    rising edge samples the bus, (psel, penable, pwrite, paddr, pwdata) or a dict
    of those names. Outputs are read after the rising edge with the call's bus
    still applied."""

    def __init__(self, RANGE_MARGIN_BANDS=3, BIAS_CYCLES=128):
        self.RANGE_MARGIN_BANDS = RANGE_MARGIN_BANDS
        self.BIAS_CYCLES = BIAS_CYCLES
        self.decode = TdcDecode()
        self.filter = LoopFilter()
        self.search = Search()
        self.normalise = Normalise()
        self.lock_detect = LockDetect()
        self.watchdog = RefWatchdog()
        self.sequencer = Sequencer(BIAS_CYCLES, RANGE_MARGIN_BANDS)
        self.regs = Regs()
        self.bus = IDLE_BUS
        self.reset()

    def reset(self):
        for block in (self.decode, self.filter, self.search, self.normalise, self.lock_detect, self.watchdog,
                      self.sequencer, self.regs):
            block.reset()
        self.bus = IDLE_BUS
        return self.outputs()

    def outputs(self):
        sequencer = self.sequencer
        regs = self.regs
        out = sequencer.outputs(self.search, self.normalise, self.filter.fine, regs, self.lock_detect.locked,
                              self.watchdog.ref_lost)
        status = SimpleNamespace(n_active=sequencer.n_active, ref_lost=self.watchdog.ref_lost, lock=out.lock,
                                 state_code=sequencer.state, dco_fine=out.dco_fine, dco_band=out.dco_band,
                                 dco_range=out.dco_range, bandstep_active=sequencer.bandstep_active,
                                 k_active=sequencer.k_active, valid_mask=sequencer.valid_mask,
                                 failed_mask=sequencer.failed_mask, entry_level=out.entry_level,
                                 entry_band=out.entry_band, entry_bandstep=out.entry_bandstep, entry_k=out.entry_k)
        return dict(dco_range=out.dco_range, dco_band=out.dco_band, dco_fine=out.dco_fine,
                    div_p=sequencer.div_p, div_s=sequencer.div_s, div_sync=sequencer.div_sync, lock=out.lock,
                    prdata=regs.read(self.bus, status), pready=1, pslverr=Regs.decode(self.bus)[3],
                    error=self.decode.error, saturated=self.decode.saturated)

    def ref_edge(self, tdc_q, tdc_sign, bus=None):
        if bus is None:
            self.bus = IDLE_BUS
        elif isinstance(bus, dict):
            self.bus = tuple(int(bus.get(name, 0)) for name in ("psel", "penable", "pwrite", "paddr", "pwdata"))
        else:
            self.bus = tuple(int(value) for value in bus)

        # Falling edge
        self.decode.fall(tdc_q, tdc_sign, self.regs.target)
        self.sequencer.fall()

        # Rising edge: wires from the state before it, then every register at once
        decode = self.decode
        filter_ = self.filter
        search = self.search
        normalise = self.normalise
        lock = self.lock_detect
        sequencer = self.sequencer
        regs = self.regs
        ref_lost = self.watchdog.ref_lost
        filter_fine = filter_.fine
        filter_level = filter_.level
        wires = sequencer.wires(regs, decode.error, decode.saturated, ref_lost, filter_fine, filter_level, search,
                            normalise, lock)
        search_view = SimpleNamespace(band=search.band, fine=search.fine, done=search.done)
        normalise_view = SimpleNamespace(k=normalise.k, bandstep=normalise.bandstep, fail=normalise.fail)
        lock_view = SimpleNamespace(locked=lock.locked, loss=lock.loss)
        events = (sequencer.loss_event, sequencer.cal_fail_event, sequencer.cal_fail_n)

        filter_.rise(decode.error, decode.saturated, wires.filter_update, wires.filter_hold, wires.filter_load,
                     wires.filter_level_load, wires.filter_pull_in, wires.shift_down_now, wires.shift_up_now,
                     sequencer.filter_shift_codes, sequencer.k_active, regs.kp, regs.ki)
        search.rise(wires.search_start, wires.search_probe, decode.error, decode.saturated, decode.ref_led,
                    wires.sample)
        normalise.rise(wires.norm_start, sequencer.band_q, filter_fine, sequencer.bandstep_active, decode.error,
                       decode.saturated, wires.sample)
        lock.rise(decode.error, decode.saturated, wires.sample, wires.lock_clear, wires.lock_freeze,
                  wires.lock_moved)
        self.watchdog.rise_ref()
        sequencer.rise(wires, regs, decode.saturated, ref_lost, filter_fine, filter_level, search_view,
                       normalise_view, lock_view)
        regs.rise(self.bus, *events)
        return self.outputs()

    def div_edge(self):
        self.watchdog.rise_div()
        return self.outputs()
