// Binding of the Verilated logic
#pragma once

#include "loop_model.hpp"

#include <memory>
#include <string>

namespace weylock::model {

class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(const LogicInputs& inputs, double time) = 0;
    virtual Controls outputs() const = 0;

    // VCD of the whole hierarchy from the present time, in picoseconds
    virtual void open_trace(const std::string& path, double time) = 0;
    virtual void close_trace() = 0;

    static std::unique_ptr<Logic> make();
};

}  // namespace weylock::model
