import unittest

from model.duty import ClockPath, Sensor


def trip_code(path, sensor, phase, chop):
    """Lowest code at which the sensor says the high time is too long."""
    for code in range(-32, 32):
        if sensor.decide(path.error_ps(phase, code), chop):
            return code
    return None


class Clock(unittest.TestCase):

    def test_error_follows_the_code(self):
        path = ClockPath(step_ps=0.45, injected_ps=(4.0, -4.0, 4.0, -4.0))
        self.assertAlmostEqual(path.error_ps(0, 0), 4.0)
        self.assertAlmostEqual(path.error_ps(1, 0), -4.0)
        self.assertAlmostEqual(path.error_ps(0, -9), 4.0 - 9 * 0.45)
        self.assertAlmostEqual(path.error_ps(3, 31), -4.0 + 31 * 0.45)
        self.assertAlmostEqual(path.error_ps(2, -32), 4.0 - 32 * 0.45)

    def test_refused(self):
        path = ClockPath()
        for phase, code in ((4, 0), (-1, 0), (0, 32), (0, -33), (0, 1.5)):
            with self.subTest(phase=phase, code=code), self.assertRaises((ValueError, TypeError)):
                path.error_ps(phase, code)
        with self.assertRaises(ValueError):
            ClockPath(step_ps=0)
        with self.assertRaises(ValueError):
            ClockPath(injected_ps=(4.0, -4.0, 4.0))


class Comparator(unittest.TestCase):

    def test_offset_changes_sign_with_chop(self):
        sensor = Sensor(offset_ps=1.5)
        self.assertEqual(sensor.decide(-1.0, 0), 1)
        self.assertEqual(sensor.decide(-1.0, 1), 0)
        self.assertEqual(sensor.decide(1.0, 0), 1)
        self.assertEqual(sensor.decide(1.0, 1), 0)
        self.assertEqual(sensor.decide(2.0, 1), 1)
        self.assertEqual(sensor.decide(-2.0, 0), 0)

    def test_trip_codes_cancel_the_offset_and_keep_the_residual(self):
        path = ClockPath(step_ps=0.3, injected_ps=(4.0, -4.0, 4.0, -4.0))
        for offset, residual in ((1.5, 0.0), (-2.6, 0.0), (1.5, 0.6)):
            sensor = Sensor(offset_ps=offset, residual_ps=residual)
            for phase in range(4):
                with self.subTest(offset=offset, residual=residual, phase=phase):
                    low, high = trip_code(path, sensor, phase, 0), trip_code(path, sensor, phase, 1)
                    self.assertLess(abs(low - high), 2 * abs(offset) / 0.3 + 2)
                    settled = path.error_ps(phase, round((low + high) / 2))
                    self.assertAlmostEqual(settled, -residual, delta=0.3)

    def test_stuck_comparator_follows_the_chop(self):
        for stuck in (0, 1):
            sensor = Sensor(offset_ps=1.5, stuck=stuck)
            for error in (-10.0, 0.0, 10.0):
                self.assertEqual(sensor.decide(error, 0), stuck)
                self.assertEqual(sensor.decide(error, 1), 1 - stuck)

    def test_refused(self):
        for stuck in (2, -1, 0.5, "1"):
            with self.subTest(stuck=stuck), self.assertRaises(ValueError):
                Sensor(stuck=stuck)
        for chop in (2, 0.5, None):
            with self.subTest(chop=chop), self.assertRaises(ValueError):
                Sensor().decide(0.0, chop)


class PerPhaseClock(unittest.TestCase):

    def test_each_phase_takes_its_own_step(self):
        path = ClockPath(step_ps=(0.3, 0.4, 0.5, 0.6), injected_ps=(4.0, -4.0, 4.0, -4.0))
        self.assertAlmostEqual(path.error_ps(0, 10), 4.0 + 3.0)
        self.assertAlmostEqual(path.error_ps(1, 10), -4.0 + 4.0)
        self.assertAlmostEqual(path.error_ps(2, -10), 4.0 - 5.0)
        self.assertAlmostEqual(path.error_ps(3, -10), -4.0 - 6.0)

    def test_bad_steps_refused(self):
        for steps in ((0.3, 0.4, 0.5), (0.3, 0.4, -0.5, 0.6), (0.3, float("nan"), 0.5, 0.6), ("a", 1, 1, 1)):
            with self.subTest(steps=steps), self.assertRaises(ValueError):
                ClockPath(step_ps=steps)


class MeasuredSensor(unittest.TestCase):
    TRIPS = ((-1.0, 2.0), (0.5, -0.5), (3.0, 3.5), (-2.0, -2.5))

    def test_flips_above_each_trip(self):
        sensor = Sensor(trip_ps=self.TRIPS)
        for phase, pair in enumerate(self.TRIPS):
            for chop, trip in enumerate(pair):
                with self.subTest(phase=phase, chop=chop):
                    self.assertEqual(sensor.decide(trip + 0.01, chop, phase=phase), 1)
                    self.assertEqual(sensor.decide(trip - 0.01, chop, phase=phase), 0)
                    self.assertAlmostEqual(sensor.trip(chop, phase), trip)

    def test_chop_states_not_swapped(self):
        sensor = Sensor(trip_ps=self.TRIPS)
        self.assertEqual(sensor.decide(0.0, 0, phase=0), 1)
        self.assertEqual(sensor.decide(0.0, 1, phase=0), 0)

    def test_loop_settles_at_the_mean_of_the_trips(self):
        path = ClockPath(step_ps=(0.3, 0.45, 0.6, 0.5), injected_ps=(4.0, -4.0, 4.0, -4.0))
        sensor = Sensor(trip_ps=self.TRIPS)
        for phase, (low, high) in enumerate(self.TRIPS):
            with self.subTest(phase=phase):
                codes = [trip_code_of(path, sensor, phase, chop) for chop in (0, 1)]
                settled = path.error_ps(phase, round(sum(codes) / 2))
                # each trip code lies up to a step above its trip, and the mean rounds by half a step
                self.assertAlmostEqual(settled, (low + high) / 2, delta=1.5 * path.steps_ps[phase])

    def test_first_form_has_the_same_trips(self):
        sensor = Sensor(offset_ps=1.5, residual_ps=0.5)
        self.assertAlmostEqual(sensor.trip(0), -2.0)
        self.assertAlmostEqual(sensor.trip(1), 1.0)
        self.assertEqual(sensor.decide(0.0, 0, phase=2), 1)
        self.assertEqual(sensor.decide(0.0, 1, phase=2), 0)

    def test_stuck_measured_sensor_follows_the_chop(self):
        sensor = Sensor(trip_ps=self.TRIPS, stuck=1)
        self.assertEqual(sensor.decide(10.0, 0, phase=1), 1)
        self.assertEqual(sensor.decide(10.0, 1, phase=1), 0)

    def test_refused(self):
        sensor = Sensor(trip_ps=self.TRIPS)
        with self.assertRaises(ValueError):
            sensor.decide(0.0, 0)
        with self.assertRaises(ValueError):
            sensor.decide(0.0, 0, phase=4)
        for table in (self.TRIPS[:3], ((1.0,),) * 4, ((1.0, 2.0, 3.0),) * 4, ((1.0, float("inf")),) * 4,
                      ((1.0, "x"),) * 4, (None,) * 4):
            with self.subTest(table=table), self.assertRaises(ValueError):
                Sensor(trip_ps=table)


def trip_code_of(path, sensor, phase, chop):
    for code in range(-32, 32):
        if sensor.decide(path.error_ps(phase, code), chop, phase=phase):
            return code
    return None


if __name__ == "__main__":
    unittest.main()