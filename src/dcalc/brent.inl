// Brent's zero finder: bisection, secant and inverse quadratic steps, keeping
// a bracket whose ends differ in sign.
#pragma once

#include <cmath>
#include <stdexcept>
#include <utility>

namespace pecan {

template <typename Function>
BrentRoot brent_root(Function function, double low, double high, double tolerance, int limit) {
  double a = low, b = high, fa = function(a), fb = function(b);
  if (fa == 0)
    return {a, 0};
  if (fb == 0)
    return {b, 0};
  if ((fa > 0) == (fb > 0))
    throw std::runtime_error("the bracket's ends do not differ in sign");

  double c = a, fc = fa, d = b - a, e = d;
  for (int iteration = 1; iteration <= limit; ++iteration) {
    if ((fb > 0) == (fc > 0)) {
      c = a, fc = fa;
      d = e = b - a;
    }
    if (std::fabs(fc) < std::fabs(fb)) {
      a = b, b = c, c = a;
      fa = fb, fb = fc, fc = fa;
    }
    double half = (c - b) / 2;
    if (std::fabs(half) <= tolerance / 2 || fb == 0)
      return {b, iteration};

    if (std::fabs(e) >= tolerance / 2 && std::fabs(fa) > std::fabs(fb)) {
      // secant or inverse quadratic step
      double s = fb / fa, p, q;
      if (a == c) {
        p = 2 * half * s;
        q = 1 - s;
      } else {
        double r = fb / fc, t = fa / fc;
        p = s * (2 * half * t * (t - r) - (b - a) * (r - 1));
        q = (t - 1) * (r - 1) * (s - 1);
      }
      if (p > 0)
        q = -q;
      else
        p = -p;
      if (2 * p < std::min(3 * half * q - std::fabs(tolerance / 2 * q), std::fabs(e * q))) {
        e = d;
        d = p / q;
      } else {
        d = half;
        e = d;
      }
    } else {
      d = half;
      e = d;
    }
    a = b, fa = fb;
    b += std::fabs(d) > tolerance / 2 ? d : std::copysign(tolerance / 2, half);
    fb = function(b);
  }
  throw std::runtime_error("Brent's method did not converge in " + std::to_string(limit) + " steps");
}

}  // namespace pecan
