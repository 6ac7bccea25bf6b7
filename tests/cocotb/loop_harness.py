# Reference-cycle driver of umaret_logic around the edge model

import os
import pickle
import time
import traceback

import cocotb
import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge

from model import closed_loop
from model.closed_loop import JobFailure, Result

STEP = 1e-15


def unpack(value):
    phe = value & 0xFFFF
    if phe & 0x8000:
        phe -= 0x10000
    loss = (value >> 16) & 1
    lock = (value >> 17) & 1
    fraction = (value >> 18) & 7
    units = (value >> 21) & 0x7F
    coarse = (value >> 28) & 0x7F
    delay = (value >> 35) & 0x3F
    rdata = (value >> 41) & 0xFF
    valid = (value >> 49) & 1
    return phe, loss, lock, fraction, units, coarse, delay, rdata, valid


class Job:
    def __init__(self, dut, record, settings):
        self.dut = dut
        self.record = record
        self.settings = settings
        writes = list(settings.writes)
        if settings.presets is not None:
            writes += closed_loop.preset_writes(settings.presets)
        self.writes = {}
        for cycle, address, value in writes:
            if cycle in self.writes:
                raise ValueError(f"two bus writes on cycle {cycle}")
            if cycle < 2:
                raise ValueError(f"bus write on cycle {cycle}, before the logic leaves reset on cycle 2")
            self.writes[cycle] = (address, value)
        self.reads = {}
        for cycle, address in settings.reads:
            if cycle in self.reads or cycle in self.writes:
                raise ValueError(f"two bus accesses on cycle {cycle}")
            if cycle < 2:
                raise ValueError(f"bus read on cycle {cycle}, before the logic leaves reset on cycle 2")
            self.reads[cycle] = address
        self.steps = {}
        for cycle, cycles in settings.phase_steps:
            self.steps[cycle] = self.steps.get(cycle, 0.0) + cycles
        self.placements = dict(settings.placements)
        self.extra = dict(settings.retimer_extra)
        self.snapshot_cycles = set(settings.snapshots)
        if settings.fref_jitter is not None and len(settings.fref_jitter) != 64:
            raise ValueError("fref_jitter needs one value for each of the 64 delay codes")
        self.jitter = np.random.default_rng(settings.seed)
        self.displacement = 0.0
        self.model = closed_loop.make_model(record, settings)

    async def run(self):
        dut = self.dut
        settings = self.settings
        cycles = settings.cycles

        # Hold reset for three cycles, release it between edges
        dut.reset_drive.value = 0
        dut.we_drive.value = 0
        dut.addr_drive.value = closed_loop.STATUS_ADDRESS
        for _ in range(3):
            await RisingEdge(dut.fref)
        dut.reset_drive.value = 1
        await RisingEdge(dut.fref)

        origin = get_sim_time("step")
        control_seen = int(dut.control_changes.value)
        delay_seen = int(dut.delay_changes.value)
        applied = [0, 0, 0, 0]
        glitches = 0
        outputs = np.zeros((cycles, 9), dtype=np.int64)
        times = np.zeros(cycles)
        reads = {}
        snapshots = {}
        pending_read = {}
        lock_run = 0
        status = 0
        previous = 0.0
        done = cycles

        for k in range(cycles + 1):
            if k:
                await RisingEdge(dut.fref)
            now = (get_sim_time("step") - origin) * STEP

            # Read what the logic did during the last cycle
            value = dut.outputs.value.to_unsigned()
            phe, loss, lock, fraction, units, coarse, delay, rdata, valid = unpack(value)
            if k:
                # rdata shows the register the bus addressed on the cycle before
                if k - 1 in pending_read:
                    reads[(k - 1, pending_read.pop(k - 1))] = rdata
                elif k - 1 not in self.writes:
                    status = rdata
                outputs[k - 1] = (phe, loss, lock, fraction, units, coarse, delay, status, valid)
                lock_run = lock_run + 1 if lock else 0
                if settings.stop_after_lock and lock_run >= settings.stop_after_lock:
                    done = k
                    break
            if k == cycles:
                break

            # Apply the controls at the times the logic changed them
            changes = []
            control_changes = int(dut.control_changes.value)
            if control_changes != control_seen or k == 0:
                glitches += control_changes - control_seen > 1
                control_seen = control_changes
                changes.append((self.change_time(dut.control_time, origin, previous, now), "control"))
            delay_changes = int(dut.delay_changes.value)
            if delay_changes != delay_seen or k == 0:
                glitches += delay_changes - delay_seen > 1
                delay_seen = delay_changes
                changes.append((self.change_time(dut.delay_time, origin, previous, now), "delay"))
            for changed, group in sorted(changes):
                if group == "control":
                    applied[:3] = [coarse, units, fraction]
                else:
                    applied[3] = delay
                self.model.set_controls(*applied, time=changed)

            # Measure CKV at this FREF edge
            if settings.drift_start and k == settings.drift_start:
                self.model.run_until(now)
                closed_loop.start_drift(self.model, settings.drift, now)
            if k in self.snapshot_cycles:
                self.model.run_until(now)
                snapshots[k] = self.model.state()
            extra = self.extra.get(k, 0)
            if settings.extra_states is not None and status >> 4 not in settings.extra_states:
                extra = 0
            times[k] = now
            previous = now
            word = int(self.model.tdc_word(now))
            for bubble in settings.bubbles:
                if bubble.first <= k <= bubble.last:
                    word = closed_loop.apply_bubble(word, bubble)
            dut.q_drive.value = word
            dut.cv_drive.value = int(self.model.retimed_count(now, extra=extra)) & 63

            # Bus access sampled on the next edge
            if k + 1 in self.writes:
                address, data = self.writes[k + 1]
                dut.addr_drive.value = address
                dut.wdata_drive.value = data
                dut.we_drive.value = 1
            elif k + 1 in self.reads:
                dut.addr_drive.value = self.reads[k + 1]
                dut.we_drive.value = 0
                pending_read[k + 1] = self.reads[k + 1]
            else:
                dut.addr_drive.value = closed_loop.STATUS_ADDRESS
                dut.we_drive.value = 0

            # Move the next FREF edge
            # The jitter stimulus displaces each edge from its place by a fresh draw,
            # so the stretch is the difference of two draws.
            shift = 0.0
            if settings.fref_jitter is not None:
                displacement = self.jitter.normal(0.0, settings.fref_jitter[delay])
                shift += displacement - self.displacement
                self.displacement = displacement
            if k + 1 in self.steps:
                shift += self.steps[k + 1] * self.ckv_period()
            if k + 1 in self.placements:
                shift += self.placement_shift(now, self.placements[k + 1])
            if shift:
                dut.stretch.value = shift * 1e12

        outputs = outputs[:done]
        times = times[:done]
        phe, loss, lock, fraction, units, coarse, delay, status, valid = outputs.T
        return Result(
            time=times,
            phe=phe / 1024.0,
            phe_valid=valid.astype(bool),
            lock=lock.astype(bool),
            loss=loss.astype(bool),
            status=status,
            state=status >> 4,
            coarse=coarse,
            word=units + fraction / 8.0,
            delay=delay,
            edges=np.asarray(self.model.rising_edges, dtype=float),
            reads=reads,
            snapshots=snapshots,
            control_glitches=glitches,
            cpu=0.0,
        )

    # Model time of a control change, within the cycle just run
    def change_time(self, handle, origin, previous, now):
        changed = (max(float(handle.value), 0.0) * 1000 - origin) * STEP
        return min(max(changed, previous), now)

    # Shift that puts the next FREF edge eps of a CKV period before a rise,
    # extrapolated from the last few edges
    def placement_shift(self, now, eps):
        period = self.ckv_period()
        last = float(self.model.rising_edges[-1])
        next_fref = now + 1.0 / closed_loop.FREF
        eps_now = (1.0 - ((next_fref - last) / period) % 1.0) % 1.0
        return ((eps_now - eps + 0.5) % 1.0 - 0.5) * period

    def ckv_period(self):
        edges = np.asarray(self.model.rising_edges[-9:], dtype=float)
        return float(np.mean(np.diff(edges)))


@cocotb.test()
async def closed_loop_jobs(dut):
    with open(os.environ["UMARET_JOBS"], "rb") as handle:
        jobs = pickle.load(handle)
    results = []
    for record, settings in jobs:
        start = time.process_time()
        try:
            result = await Job(dut, record, settings).run()
            result.cpu = time.process_time() - start
        except Exception:
            result = JobFailure(traceback.format_exc(), time.process_time() - start)
            dut._log.error("job failed:\n%s", result.reason)
        results.append(result)
    with open(os.environ["UMARET_RESULTS"], "wb") as handle:
        pickle.dump(results, handle)
