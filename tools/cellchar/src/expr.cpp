#include "expr.hpp"

#include <cctype>
#include <vector>

#include "error.hpp"

namespace cellchar {

struct Expr::Node {
    char op = 0;  // 0 name, 'c' constant, '!', '&', '|', '^'
    std::string name;
    bool value = false;
    std::shared_ptr<const Node> left, right;
};

namespace {

using NodePtr = std::shared_ptr<const Expr::Node>;

class Parser {
public:
    explicit Parser(const std::string& text) : text_(text) {}

    NodePtr parse() {
        auto node = parse_or();
        skip();
        if (pos_ != text_.size()) fail("unexpected '" + std::string(1, text_[pos_]) + "'");
        return node;
    }

private:
    const std::string& text_;
    size_t pos_ = 0;

    [[noreturn]] void fail(const std::string& what) const {
        throw Error("expression \"" + text_ + "\": " + what + " at column " + std::to_string(pos_ + 1));
    }

    void skip() {
        while (pos_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[pos_]))) ++pos_;
    }

    bool take(char c) {
        skip();
        if (pos_ < text_.size() && text_[pos_] == c) {
            ++pos_;
            return true;
        }
        return false;
    }

    static NodePtr binary(char op, NodePtr left, NodePtr right) {
        auto node = std::make_shared<Expr::Node>();
        node->op = op;
        node->left = std::move(left);
        node->right = std::move(right);
        return node;
    }

    NodePtr parse_or() {
        auto node = parse_xor();
        while (take('|') || take('+')) node = binary('|', node, parse_xor());
        return node;
    }

    NodePtr parse_xor() {
        auto node = parse_and();
        while (take('^')) node = binary('^', node, parse_and());
        return node;
    }

    bool starts_operand() {
        skip();
        if (pos_ >= text_.size()) return false;
        char c = text_[pos_];
        return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
    }

    // a space between two operands is an AND, as in Liberty
    NodePtr parse_and() {
        auto node = parse_not();
        while (true) {
            if (take('&') || take('*')) {
                node = binary('&', node, parse_not());
            } else if (starts_operand()) {
                node = binary('&', node, parse_not());
            } else {
                return node;
            }
        }
    }

    NodePtr parse_not() {
        if (take('!')) {
            auto node = std::make_shared<Expr::Node>();
            node->op = '!';
            node->left = parse_not();
            return node;
        }
        auto node = parse_atom();
        while (take('\'')) {
            auto inverted = std::make_shared<Expr::Node>();
            inverted->op = '!';
            inverted->left = node;
            node = inverted;
        }
        return node;
    }

    NodePtr parse_atom() {
        if (take('(')) {
            auto node = parse_or();
            if (!take(')')) fail("missing ')'");
            return node;
        }
        skip();
        size_t start = pos_;
        while (pos_ < text_.size() &&
               (std::isalnum(static_cast<unsigned char>(text_[pos_])) || text_[pos_] == '_'))
            ++pos_;
        if (start == pos_) fail("missing operand");
        auto node = std::make_shared<Expr::Node>();
        std::string word = text_.substr(start, pos_ - start);
        if (word == "0" || word == "1") {
            node->op = 'c';
            node->value = word == "1";
        } else if (std::isdigit(static_cast<unsigned char>(word[0]))) {
            pos_ = start;
            fail("bad name '" + word + "'");
        } else {
            node->name = word;
        }
        return node;
    }
};

bool evaluate(const Expr::Node& node, const std::map<std::string, bool>& values, const std::string& text) {
    switch (node.op) {
    case 0: {
        auto it = values.find(node.name);
        if (it == values.end()) throw Error("expression \"" + text + "\": no value for " + node.name);
        return it->second;
    }
    case 'c': return node.value;
    case '!': return !evaluate(*node.left, values, text);
    case '&': return evaluate(*node.left, values, text) && evaluate(*node.right, values, text);
    case '|': return evaluate(*node.left, values, text) || evaluate(*node.right, values, text);
    default: return evaluate(*node.left, values, text) != evaluate(*node.right, values, text);
    }
}

void collect(const Expr::Node& node, std::set<std::string>& names) {
    if (node.op == 0) names.insert(node.name);
    if (node.left) collect(*node.left, names);
    if (node.right) collect(*node.right, names);
}

}  // namespace

Expr Expr::parse(const std::string& text) {
    Expr expr;
    expr.text_ = text;
    expr.root_ = Parser(text).parse();
    return expr;
}

bool Expr::eval(const std::map<std::string, bool>& values) const {
    if (!root_) throw Error("empty expression");
    return evaluate(*root_, values, text_);
}

std::set<std::string> Expr::names() const {
    std::set<std::string> found;
    if (root_) collect(*root_, found);
    return found;
}

}  // namespace cellchar
