// Binding of the Verilated logic
#pragma once

#include "loop_model.hpp"

#include <memory>

namespace weylock::model {

class Logic {
public:
    virtual ~Logic() = default;
    virtual void eval(const LogicInputs& inputs) = 0;
    virtual Controls outputs() const = 0;

    static std::unique_ptr<Logic> make();
};

}  // namespace weylock::model
