// Monotone cubic through a table
#pragma once

#include <vector>

namespace weylock::model {

class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);

    // Extended along the end slopes past the table, never below zero
    double value(double at) const;
    double slope(double at) const;

private:
    std::vector<double> x_, y_, slope_;
};

}  // namespace weylock::model
